* Lomvar divider bench deck: the divider DIV (spice/div.sp) from an ideal clock, one ratio N a
* run; writes ck, div and the supply and clock-source currents against time.
*
* Run it in a folder that holds div_run.inc (benches/div.py writes it; the lines below say what
* it holds) and a .spiceinit (set num_threads=1; osdi .../bsimcmg.osdi):
*     ngspice -b /path/to/benches/div.sp
* div_run.inc holds:
*   [.option seed=N]                  a mismatch run's seed, before the header's seed=1
*   .include <corner header>          models, .temp, vdd, cscale, cwire (signoff's)
*   .include <leaf netlist>           the div_* leaves
*   .param mm=0|1                     nominal devices or a mismatch sample
*   .param per=T                      ck's period
*   .param p0 p1 p2 p3 s              the ratio: N = 2 P + S, P = p3..p0 (binary), 0 or 1 each
*   .param thold=T tstop=T tmax=T     hold's fall, run length, largest step
* Result: div_wave.txt (time, v(ck), v(div), i(vdd), i(vck)).
.include div_run.inc
.include ../spice/div.sp

* the supply ramps in 100 ps from 0 so that the start needs no operating point
Vdd vdd 0 pwl(0 0 100p {vdd})
* ck: an ideal clock, rail to rail, 10 ps edges, from 0.4 ns
Vck ck 0 pulse(0 {vdd} 0.4n 10p 10p {per/2-10p} {per})
* hold starts high and falls (10 ps) a quarter period after a ck rising edge, as it does from
* the retimed reference
Vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+10p} 0)
* the ratio
Vp0 p0 0 {p0*vdd}
Vp1 p1 0 {p1*vdd}
Vp2 p2 0 {p2*vdd}
Vp3 p3 0 {p3*vdd}
Vs s 0 {s*vdd}

Xdut ck p0 p1 p2 p3 s hold div vdd 0 div
* div's load: the TDC's stop input and the logic's counter clock, about 2 fF (an estimate)
Cload div 0 {2f*cscale}

.csparam tmax=tmax
.csparam tstop=tstop

.control
set noaskquit
tran $&tmax $&tstop uic
wrdata div_wave.txt v(ck) v(div) i(vdd) i(vck)
.endc
.end
