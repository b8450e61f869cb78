* model_ldo_step: vreg's response to a step of vdd, for the loop model (bench `model`,
* benches/model.py; benches/model_meas.py writes model_ldo.inc and runs this deck:
*  cd RUN && ngspice -b model_ldo_step.sp).
*
* The regulator as in model_ldo_dc.sp (vref ideal, the DCO's load as i0 + gl (vreg - vref)); vdd
* sits at vfrom from the operating point, steps to vto at tstep with a 100 ps edge (10-90 % in
* 80 ps) and holds to tstop. Trap, the step at most tmax (1 ns: 4 points a reference period) and
* the edge's corners as breakpoints. Written: ldo_step.txt (t, vreg, vdd).
*
* model_ldo.inc holds: the corner's header (.include), spice/ldo.sp and .param i0 gl vfrom vto
* tstep tstop tmax.
.include model_ldo.inc
.param mm=0
Vdd vdd 0 pwl(0 {vfrom} {tstep - 50p} {vfrom} {tstep + 50p} {vto} {tstop} {vto})
Vref vref 0 {vref}
Xldo vdd vref vreg 0 ldo
Bload vreg 0 I = max(0, {i0} + {gl} * (v(vreg) - {vref}))
.options method=trap
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran 10p $&tstop 0 $&tmax
wrdata ldo_step.txt v(vreg) v(vdd)
quit
.endc
.end
