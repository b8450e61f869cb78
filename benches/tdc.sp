* Lomvar TDC bench deck: the TDC (spice/tdc.sp) under a start/stop sequence; writes the 16
* outputs against time and the supply energy over one 250 MHz cycle.
*
* Run it in a folder that holds tdc_run.inc (benches/tdc_meas.py writes it; the lines below say
* what it holds) and a .spiceinit (set num_threads=1; osdi .../bsimcmg.osdi):
*     ngspice -b /path/to/benches/tdc.sp
* tdc_run.inc holds:
*   [.option seed=N]                   a mismatch run's seed, before the header's seed=1
*   .include <corner header>           models, .temp, vdd, cscale, cwire (signoff's)
*   .include <leaf netlist>            tdc_dly tdc_saff tdc_cbuf tdc_sbuf tdc_skew
*   .param mm=0|1                      nominal devices or a mismatch sample
*   .param tstep tmax tend pw0 pw1     step, largest step, run length, power window
*   Vstart start 0 pwl(...)            the sequence: compressed reference cycles at the swept
*   Vstop stop 0 pwl(...)              phases, saturated and falling-window slots, one true
*                                      250 MHz cycle (benches/tdc_meas.py, plan())
* Results: tdc_q.txt (time, v(q0) .. v(q15)) and the line "eavg = E" (joules, -i(vdd)*vdd
* integrated over pw0..pw1).
.include tdc_run.inc
.include ../spice/tdc.sp

Vdd vdd 0 {vdd}
Xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc

* the logic's input on each output: one ASAP7 gate input, about 0.1 fF, plus the wire
Cq0 q0 0 {0.1f*cscale + cwire*cscale}
Cq1 q1 0 {0.1f*cscale + cwire*cscale}
Cq2 q2 0 {0.1f*cscale + cwire*cscale}
Cq3 q3 0 {0.1f*cscale + cwire*cscale}
Cq4 q4 0 {0.1f*cscale + cwire*cscale}
Cq5 q5 0 {0.1f*cscale + cwire*cscale}
Cq6 q6 0 {0.1f*cscale + cwire*cscale}
Cq7 q7 0 {0.1f*cscale + cwire*cscale}
Cq8 q8 0 {0.1f*cscale + cwire*cscale}
Cq9 q9 0 {0.1f*cscale + cwire*cscale}
Cq10 q10 0 {0.1f*cscale + cwire*cscale}
Cq11 q11 0 {0.1f*cscale + cwire*cscale}
Cq12 q12 0 {0.1f*cscale + cwire*cscale}
Cq13 q13 0 {0.1f*cscale + cwire*cscale}
Cq14 q14 0 {0.1f*cscale + cwire*cscale}
Cq15 q15 0 {0.1f*cscale + cwire*cscale}

* ngspice 45 stopped at "timestep too small" in this deck with trap at the default reltol and
* with a largest step of 3.3 or 5 ps (at ff, with steps still at the largest); gear with
* reltol=1e-4 and at most 2 ps runs through at every corner. This is a timing bench, not a
* jitter or frequency one, so gear's damping costs nothing here (docs/tdc.md, failure 5).
.option rshunt=1e12 reltol=1e-4 method=gear

.csparam tstep=tstep
.csparam tmax=tmax
.csparam tend=tend
.csparam pw0=pw0
.csparam pw1=pw1

.control
set noaskquit
* uic: with reltol=1e-4 the operating point fails (the flops' set-reset latches are bistable at
* DC); the run starts from 0 V and a warm-up slot (not read) settles it
tran $&tstep $&tend 0 $&tmax uic
let pwr = -i(vdd)*v(vdd)
meas tran eavg integ pwr from=$&pw0 to=$&pw1
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata tdc_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
quit
.endc
.end
