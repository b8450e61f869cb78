* model_ldo_run: the regulator (spice/ldo.sp) with the running DCO as its load, for the loop
* model's vreg (benches `model` and `compare`, benches/model.py ldo_run; it writes
* model_ldo_run.inc and runs this deck: cd RUN && ngspice -b model_ldo_run.sp).
*
* Why: the model's vreg came from a DC operating point of the regulator under a behavioural load
* (benches/model_ldo_dc.sp: the DCO's mean current and its slope against vreg). Under the ring's
* real current, a train of pulses at 5 GHz, the regulator settles about 0.12 mV higher (tt: 619.55
* against 619.43 mV at both wire loads, run R-5's compare decks), and at the ring's 0.34 % a mV
* that made the model's DCO 0.04 % slower than the transistors' at the same code: 1.6 ps a
* reference cycle, enough to move the relock of the compare step by six cycles with doubled wires
* (docs/failures.md 94, design review Q9). This run gives vreg as the loop sees it.
*
* The DCO at one code (ideal sources at the logic's level, benches/loop_code.sp), its output
* buffer into the specified 20 fF, both on vreg and vdd as in the loop (spice/lomvar.sp); the
* regulator from vdd with vref from an ideal source at the header's vref, started as the
* whole-loop deck starts it (the vref filter at vref, the power-on one-shot open: benches/loopdeck.py
* LDO_IC) but with vreg at the DC point under the load model (vreg_ic, benches/model_ldo_dc.sp), a
* fraction of a millivolt from where the ring takes it: from vref itself the regulator had not
* settled by 14 ns at ss (612.86 mV over 8-14 ns against 612.40 in the compare deck's 140 ns,
* 612.25 at DC). Prints vreg_run (the mean of vreg over [tmeas, tstop]) and ta, tb (the first and
* the ncyc-th rising mid-level crossing of ph0 after tmeas).
*
* model_ldo_run.inc holds: the corner's header and leaf netlist (.include), the level
* spice/dco.sp, benches/loop_code.sp, .param coarse fine tstop tmeas ncyc vreg_ic.
.include model_ldo_run.inc
.param mm=0
Vdd vp 0 {vdd}
Ven en 0 PWL(0 0 20p {vdd})
Vlref vlref 0 {vref}
Xldo vp vlref vreg 0 ldo
.ic v(vreg)={vreg_ic} v(xldo.vf)={vref} v(xldo.npor)={vdd}
Xcode c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ 0 dco_code coarse={coarse} fine={fine} vh={vdd}
Xdco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vp 0 dco
* ckd's load: the TSPC clock inputs of DIV and RETIME, about 2 fF (as benches/model_dco.sp)
Cckd ckd 0 {2f*cscale}
Xbuf ph0 out vreg vp 0 obuf
Cload out 0 20f
.csparam vmid={vdd/2}
.csparam tstop={tstop}
.csparam tmeas={tmeas}
.csparam ncyc={ncyc}
* trap at 4 ps, the whole-loop deck's step (50 a cycle at 5 GHz)
.options method=trap
.control
tran 4p $&tstop 0 4p uic
meas tran vreg_run avg v(vreg) from=$&tmeas to=$&tstop
meas tran ta when v(ph0)=$&vmid rise=1 td=$&tmeas
meas tran tb when v(ph0)=$&vmid rise=$&ncyc td=$&tmeas
echo "vreg_run = $&vreg_run"
echo "ta = $&ta"
echo "tb = $&tb"
quit
.endc
.end
