* model_div: the divider's delay and its latency after hold, for the loop model (bench `model`,
* benches/model.py, which writes model_div.inc and reads the echoed times:
*  cd RUN && ngspice -b model_div.sp).
*
* An ideal clock stands for ckd (PULSE rail to rail, 10 ps edges, first rising edge starting at
* tck0); hold starts high and falls a quarter period after the fifth rising edge, as a ckr-timed
* write releases it. At N = ndiv (P = N div 2, S = N mod 2; the script sets 10) the deck echoes
* the first two rising edges of div after hold falls (mid-rail). The script finds the ck edge that
* launched each (the last ck rising edge before it, counting the first after hold falls as 1):
* latency = the first one's count minus N (the design gives 1; the second must come N edges
* later), delay = div's second edge minus its ck edge (mid-rail to mid-rail).
*
* model_div.inc holds: the corner's header and leaf netlist, the level spice/div.sp, .param fck ndiv.
.include model_div.inc
* sparse: the Sparse 1.3 matrix solver, not KLU (ngspice's default): the same waveforms to the
* last digit written, in 75-85 % of the time (a TDC read and a DCO point, tt, 2026-12-22)
.options sparse
.param mm=0
.param per={1/fck}
.param tck0=0.4n
.param thold={tck0 + 4.25/fck}
* supply up in 100 ps from 0: the start needs no operating point (TSPC nodes, the hold latch)
Vdd vdd 0 pwl(0 0 100p {vdd})
Vck ck 0 pulse(0 {vdd} {tck0} 10p 10p {per/2-10p} {per})
Vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+10p} 0)
* N = 2P + S: bits of P and S from ndiv
Vp0 p0 0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
Vp1 p1 0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
Vp2 p2 0 {vdd*(floor(ndiv/8)-2*floor(ndiv/16))}
Vp3 p3 0 {vdd*(floor(ndiv/16)-2*floor(ndiv/32))}
Vs s 0 {vdd*(ndiv-2*floor(ndiv/2))}
Xdiv ck p0 p1 p2 p3 s hold div vdd 0 div
* div drives the TDC's stop input and the logic's clock: about 2 fF
Cdiv div 0 {2f*cscale}
.csparam thold={thold}
.csparam per={per}
.csparam ndiv={ndiv}
.csparam vhalf={vdd/2}
.control
* 50 steps a ck period, at most 4 ps (div.py met "timestep too small" at 10 ps); 2 N + 3 periods
* after hold falls
let tmx = per/50
if tmx > 4e-12
  let tmx = 4e-12
end
let tend = thold + (2*ndiv + 3)*per
tran $&tmx $&tend 0 $&tmx uic
meas tran td1 when v(div)=$&vhalf rise=1 td=$&thold
meas tran td2 when v(div)=$&vhalf rise=2 td=$&thold
echo "divrun $&td1 $&td2"
quit
.endc
.end
