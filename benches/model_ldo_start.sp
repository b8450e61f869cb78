* model_ldo_start: the regulator from power-up, for the loop model's start-up figure (design
* review P2; bench `model`, benches/model.py; benches/model_meas.py writes model_ldo.inc and runs
* this deck: cd RUN && ngspice -b model_ldo_start.sp).
*
* Every node from 0 V (uic, with the cell's own start-up .ic lines from model_ldo.inc if it has
* any); vref present from t = 0 (the reference is the chip's, up before the DCO's supply); vdd
* ramps from 0 to the corner's vdd over tramp, so the cell's power-on one-shot precharges the vref
* filter as on the chip. The load as in model_ldo_dc.sp (never pushing current into vreg). Trap,
* the step at most tmax. Written: ldo_start.txt (t, vreg, vdd).
*
* model_ldo.inc holds: the corner's header (.include), spice/ldo.sp, .param i0 gl tramp tstop tmax
* and the cell's start-up .ic lines.
.include model_ldo.inc
.param mm=0
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vref vref 0 {vref}
Xldo vdd vref vreg 0 ldo
Bload vreg 0 I = max(0, {i0} + {gl} * (v(vreg) - {vref}))
.options method=trap
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran 10p $&tstop 0 $&tmax uic
wrdata ldo_start.txt v(vreg) v(vdd)
quit
.endc
.end
