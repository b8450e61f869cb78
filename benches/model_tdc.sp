* model_tdc: the TDC's transfer over the whole reference period, for the loop model's table
* q(dt) (bench `model`, benches/model.py, which writes model_tdc.inc and reads tdc_q.txt:
*  cd RUN && ngspice -b model_tdc.sp).
*
* dt is the divided rising edge (stop) minus the reference rising edge (start), at the TDC's pins.
* Time is compressed: the reference (start) is a train of short pulses, each long enough for the
* delay lines to settle high (17 stages and the skew) before it falls and to clear again before
* it rises; the lines forget their history within about 20 stage delays, so a short pulse reads
* as a 250 MHz cycle does. Each pulse carries up to two reads: a stop edge near its rising edge
* (the rising window) and one near its falling edge (the falling window). Stretches with start
* held high or low carry the saturated reads of the rest of the period (several stop edges each).
* The script lays the pulses out and reads q at its read times from tdc_q.txt.
*
* model_tdc.inc holds: the corner's header and leaf netlist, the level spice/tdc.sp, the start
* and stop sources (Vstart, Vstop: PWL, 10 ps 10-90 edges), .param tstop, and on a rerun
* .options reltol=1e-4.
.include model_tdc.inc
.param mm=0
Vdd vdd 0 {vdd}
Xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc
* each output drives one logic gate input (about 0.1 fF) and its wire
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
* Gear at most 2 ps: trap at the default reltol stopped with "timestep too small" in this circuit
* (benches/tdc_meas.py); this is a timing read, not a frequency or jitter one. reltol is the
* default: on 26 reads at tt it gave the same codes as 1e-4 in 10 % less time (a 5 ps step moved
* 4 of them); the script reruns at 1e-4 (its parameter file) if a run aborts.
* uic: the flops' set-reset latches are bistable at DC; the first pulses are not read.
* sparse: the Sparse 1.3 matrix solver, not KLU (ngspice's default): the same waveforms to the
* last digit written, in 75-85 % of the time (a TDC read and a DCO point, tt, 2026-12-22)
.options sparse rshunt=1e12 method=gear
.csparam tstop={tstop}
.control
tran 1p $&tstop 0 2p uic
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata tdc_q.txt v(start) v(stop) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
quit
.endc
.end
