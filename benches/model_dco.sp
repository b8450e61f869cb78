* model_dco: the DCO's frequency at one code (or a schedule of codes), for the loop model's table f(coarse, fine)
* (bench `model`, benches/model.py, which writes model_dco.inc and runs this deck once a point:
*  cd RUN && ngspice -b model_dco.sp).
*
* The DCO as the loop has it (spice/lomvar.sp): ph0 drives the output buffer's first stage, ckd
* about 2 fF of TSPC clock inputs (DIV, RETIME), the load the level's dummy buffers carry on ph1
* and ph2. Supplies: vreg, the DCO's own (the regulator's output), from an ideal source at vregv
* (the script sets it: the header's vref, or vref -+ 1 % for the supply tables); vdd, the chip's,
* feeds the drivers' inputs (en and the code bits come at vdd, as from the logic) and ckd's
* restoring stage. Codes: coarse on c5..c0 (binary), fine as a thermometer on f0..f62 (f_i high
* for i < fine), from the .inc: one code a run as the bench runs it, or a schedule of codes (a
* fine or coarse step within a run read some points up to 0.4 % off one run a point at tt:
* benches/model_meas.py, _run_of). The ring starts from its stopped state
* (en low: ph0 high, ph1 low, ph2 high), set directly (uic), and so do the 70 control drivers
* (each output and internal net at its settled level for the first segment's bits), so no driver
* starts with a glitch that would switch a coarse unit onto the ring and move its net from
* vxoff; en rises after 20 ps. The nets of
* the switched-off coarse units start at vxoff, their settled voltage as in the running loop
* (below); those of the units switched on start at 0 V and follow their node within the first
* cycle.
* Frequency: the mean period of ncyc cycles of ph0 (swinging 0..vreg) from its second mid-rail crossing after tmeas
* (either way) to the crossing 2 ncyc later (the same way). Not the first: ngspice 45's
* `meas ... when ... td=T` misplaces the first crossing after T when T falls within about a step
* before it and misses it when T falls just after a step's start (0.39 ps late at ff, band 0, a
* 2.27 ps step; docs/failures.md, 110). tmeas leaves the switched-on coarse
* units' nets a cycle to reach their periodic state. For a schedule the script reads the same
* from ph0 and i(vreg) as written to dco_wave.txt, for each segment from its own start plus its
* settling (benches/model_meas.py, dco_measure). Trap at a fixed
* step of tstep (the script sets it to 1/50 of the shortest expected period or finer).
* With settle = 1 (the script's settling run at each condition: coarse 32, fine 0, vxoff = 0,
* tmeas 30 ns) it also prints the mean voltage over the measured cycle of the nets of bit 4's
* first unit on each node (vx_ph0, vx_ph1, vx_ph2; bit 4 is off at coarse 32), and the period
* from trest (a period after the start, where a point from rest was measured) as tper_rest: the
* same step, so the two periods differ by the nets alone (at ss, 25 C, coarse 32 the period at
* 50 steps a cycle came out 0.18 % longer than at 82).
*
* Current: ireg, the mean current from the vreg source over the measured cycles (the DCO and the
* output buffer's first stage, what the regulator carries), printed as a positive number.
*
* model_dco.inc holds: the corner's header and leaf netlist (.include), the level spice/dco.sp,
* the first point (.param coarse fine vxoff settle trest), the code sources, the DCO's supply (.param vregv), the run
* (.param tstep tstop tmeas ncyc) and the solver options of this attempt (.options), and the drift
* condition when there is one (its own .temp).
.include model_dco.inc
.param mm=0
* sparse: the Sparse 1.3 matrix solver, not KLU (ngspice's default): the same waveforms to the
* last digit written, in 75-85 % of the time (a TDC read and a DCO point, tt, 2026-12-22)
.options sparse
Vdd vdd 0 {vdd}
Vreg vreg 0 {vregv}
* en: 20 ps low, then up over 10 steps
Ven en 0 pwl(0 0 20p 0 {20p+10*tstep} {vdd})
* coarse code, binary: bit k of coarse (the first segment's, for the .ic lines below)
.param cb0={floor(coarse/1)-2*floor(coarse/2)} cb1={floor(coarse/2)-2*floor(coarse/4)}
.param cb2={floor(coarse/4)-2*floor(coarse/8)} cb3={floor(coarse/8)-2*floor(coarse/16)}
.param cb4={floor(coarse/16)-2*floor(coarse/32)} cb5={floor(coarse/32)-2*floor(coarse/64)}
* The code sources Vc0..Vc5 (binary) and Vf0..Vf62 (thermometer, f_i high for i < fine) are in
* model_dco.inc: each a PWL at vdd or 0 through the point's schedule of codes (one segment a
* code, its bits moving over a 10 ps edge at the segment's start), or a DC level for a single code.
Xdco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vdd 0 dco
* ph0's load in the loop: the output buffer's first stage and its second stage's gate load, as the
* cell dco_dummy (the same devices the DCO's dummies put on ph1 and ph2, spice/dco_dummy.sp). The
* whole buffer into 20 fF gave the same period (193.63 ps against 193.62 at coarse 8, fine 0, tt;
* measured with the earlier RVT 2/2 first stage) at 1.5 times the run time, so the later stages
* stay out. On vreg, as the buffer's first stage in the loop: its current is the regulator's too.
Xob ph0 vreg 0 dco_dummy
* ckd's load: the TSPC clock inputs of DIV and RETIME, about 2 fF (as on the level's dummies)
Cckd ckd 0 {2f*cscale}
.ic v(ph0)={vregv} v(xdco.ph1)=0 v(xdco.ph2)={vregv}
* the control drivers' start: en and the coarse bits through dco_drv (out = in, its n1 = not in;
* en low), the fine bits through dco_fdrv (one inverter: fr_i = not f_i, as dco_fcell takes it)
.ic v(xdco.en_r)=0 v(xdco.xen.n1)={vregv}
.ic v(xdco.cr0)={vregv*cb0} v(xdco.xdc0.n1)={vregv*(1-cb0)}
.ic v(xdco.cr1)={vregv*cb1} v(xdco.xdc1.n1)={vregv*(1-cb1)}
.ic v(xdco.cr2)={vregv*cb2} v(xdco.xdc2.n1)={vregv*(1-cb2)}
.ic v(xdco.cr3)={vregv*cb3} v(xdco.xdc3.n1)={vregv*(1-cb3)}
.ic v(xdco.cr4)={vregv*cb4} v(xdco.xdc4.n1)={vregv*(1-cb4)}
.ic v(xdco.cr5)={vregv*cb5} v(xdco.xdc5.n1)={vregv*(1-cb5)}
.ic v(xdco.fr0)={fine > 0 ? 0 : vregv}
.ic v(xdco.fr1)={fine > 1 ? 0 : vregv}
.ic v(xdco.fr2)={fine > 2 ? 0 : vregv}
.ic v(xdco.fr3)={fine > 3 ? 0 : vregv}
.ic v(xdco.fr4)={fine > 4 ? 0 : vregv}
.ic v(xdco.fr5)={fine > 5 ? 0 : vregv}
.ic v(xdco.fr6)={fine > 6 ? 0 : vregv}
.ic v(xdco.fr7)={fine > 7 ? 0 : vregv}
.ic v(xdco.fr8)={fine > 8 ? 0 : vregv}
.ic v(xdco.fr9)={fine > 9 ? 0 : vregv}
.ic v(xdco.fr10)={fine > 10 ? 0 : vregv}
.ic v(xdco.fr11)={fine > 11 ? 0 : vregv}
.ic v(xdco.fr12)={fine > 12 ? 0 : vregv}
.ic v(xdco.fr13)={fine > 13 ? 0 : vregv}
.ic v(xdco.fr14)={fine > 14 ? 0 : vregv}
.ic v(xdco.fr15)={fine > 15 ? 0 : vregv}
.ic v(xdco.fr16)={fine > 16 ? 0 : vregv}
.ic v(xdco.fr17)={fine > 17 ? 0 : vregv}
.ic v(xdco.fr18)={fine > 18 ? 0 : vregv}
.ic v(xdco.fr19)={fine > 19 ? 0 : vregv}
.ic v(xdco.fr20)={fine > 20 ? 0 : vregv}
.ic v(xdco.fr21)={fine > 21 ? 0 : vregv}
.ic v(xdco.fr22)={fine > 22 ? 0 : vregv}
.ic v(xdco.fr23)={fine > 23 ? 0 : vregv}
.ic v(xdco.fr24)={fine > 24 ? 0 : vregv}
.ic v(xdco.fr25)={fine > 25 ? 0 : vregv}
.ic v(xdco.fr26)={fine > 26 ? 0 : vregv}
.ic v(xdco.fr27)={fine > 27 ? 0 : vregv}
.ic v(xdco.fr28)={fine > 28 ? 0 : vregv}
.ic v(xdco.fr29)={fine > 29 ? 0 : vregv}
.ic v(xdco.fr30)={fine > 30 ? 0 : vregv}
.ic v(xdco.fr31)={fine > 31 ? 0 : vregv}
.ic v(xdco.fr32)={fine > 32 ? 0 : vregv}
.ic v(xdco.fr33)={fine > 33 ? 0 : vregv}
.ic v(xdco.fr34)={fine > 34 ? 0 : vregv}
.ic v(xdco.fr35)={fine > 35 ? 0 : vregv}
.ic v(xdco.fr36)={fine > 36 ? 0 : vregv}
.ic v(xdco.fr37)={fine > 37 ? 0 : vregv}
.ic v(xdco.fr38)={fine > 38 ? 0 : vregv}
.ic v(xdco.fr39)={fine > 39 ? 0 : vregv}
.ic v(xdco.fr40)={fine > 40 ? 0 : vregv}
.ic v(xdco.fr41)={fine > 41 ? 0 : vregv}
.ic v(xdco.fr42)={fine > 42 ? 0 : vregv}
.ic v(xdco.fr43)={fine > 43 ? 0 : vregv}
.ic v(xdco.fr44)={fine > 44 ? 0 : vregv}
.ic v(xdco.fr45)={fine > 45 ? 0 : vregv}
.ic v(xdco.fr46)={fine > 46 ? 0 : vregv}
.ic v(xdco.fr47)={fine > 47 ? 0 : vregv}
.ic v(xdco.fr48)={fine > 48 ? 0 : vregv}
.ic v(xdco.fr49)={fine > 49 ? 0 : vregv}
.ic v(xdco.fr50)={fine > 50 ? 0 : vregv}
.ic v(xdco.fr51)={fine > 51 ? 0 : vregv}
.ic v(xdco.fr52)={fine > 52 ? 0 : vregv}
.ic v(xdco.fr53)={fine > 53 ? 0 : vregv}
.ic v(xdco.fr54)={fine > 54 ? 0 : vregv}
.ic v(xdco.fr55)={fine > 55 ? 0 : vregv}
.ic v(xdco.fr56)={fine > 56 ? 0 : vregv}
.ic v(xdco.fr57)={fine > 57 ? 0 : vregv}
.ic v(xdco.fr58)={fine > 58 ? 0 : vregv}
.ic v(xdco.fr59)={fine > 59 ? 0 : vregv}
.ic v(xdco.fr60)={fine > 60 ? 0 : vregv}
.ic v(xdco.fr61)={fine > 61 ? 0 : vregv}
.ic v(xdco.fr62)={fine > 62 ? 0 : vregv}
* The switched-off coarse units' nets (node x of spice/dco_cunit.sp behind an open switch)
* float: the switch's leakage from the swinging ring node charges each one to a settled
* voltage, and that voltage sets the open switch's channel charge at the node. Started at 0 V
* they charged with a time constant of about 4-5 ns at ss, 125 C (to 0.06 V; far slower when
* cold), and the period at coarse 2, fine 13 fell from 200.03 ps in its second cycle, where the
* deck measured it, to 199.81 ps by 15 ns, while the ring in the loop has run 80 ns before its
* ratio step (docs/failures.md, 79). Each starts at vxoff, the settled voltage found by the
* script at the point's temperature (benches/model_meas.py, dco_settle); a switched-on unit's
* net starts at 0 V (cb = 1), as before.
.ic v(xdco.xc0_0.x)={vxoff*(1-cb0)}
.ic v(xdco.xc1_0.x)={vxoff*(1-cb1)} v(xdco.xc1_1.x)={vxoff*(1-cb1)}
.ic v(xdco.xc2_0.x)={vxoff*(1-cb2)} v(xdco.xc2_1.x)={vxoff*(1-cb2)} v(xdco.xc2_2.x)={vxoff*(1-cb2)} v(xdco.xc2_3.x)={vxoff*(1-cb2)}
.ic v(xdco.xc3_0.x)={vxoff*(1-cb3)} v(xdco.xc3_1.x)={vxoff*(1-cb3)} v(xdco.xc3_2.x)={vxoff*(1-cb3)} v(xdco.xc3_3.x)={vxoff*(1-cb3)}
+ v(xdco.xc3_4.x)={vxoff*(1-cb3)} v(xdco.xc3_5.x)={vxoff*(1-cb3)} v(xdco.xc3_6.x)={vxoff*(1-cb3)} v(xdco.xc3_7.x)={vxoff*(1-cb3)}
.ic v(xdco.xc4_0.x)={vxoff*(1-cb4)} v(xdco.xc4_1.x)={vxoff*(1-cb4)} v(xdco.xc4_2.x)={vxoff*(1-cb4)} v(xdco.xc4_3.x)={vxoff*(1-cb4)}
+ v(xdco.xc4_4.x)={vxoff*(1-cb4)} v(xdco.xc4_5.x)={vxoff*(1-cb4)} v(xdco.xc4_6.x)={vxoff*(1-cb4)} v(xdco.xc4_7.x)={vxoff*(1-cb4)}
+ v(xdco.xc4_8.x)={vxoff*(1-cb4)} v(xdco.xc4_9.x)={vxoff*(1-cb4)} v(xdco.xc4_10.x)={vxoff*(1-cb4)} v(xdco.xc4_11.x)={vxoff*(1-cb4)}
+ v(xdco.xc4_12.x)={vxoff*(1-cb4)} v(xdco.xc4_13.x)={vxoff*(1-cb4)} v(xdco.xc4_14.x)={vxoff*(1-cb4)} v(xdco.xc4_15.x)={vxoff*(1-cb4)}
.ic v(xdco.xc5_0.x)={vxoff*(1-cb5)} v(xdco.xc5_1.x)={vxoff*(1-cb5)} v(xdco.xc5_2.x)={vxoff*(1-cb5)} v(xdco.xc5_3.x)={vxoff*(1-cb5)}
+ v(xdco.xc5_4.x)={vxoff*(1-cb5)} v(xdco.xc5_5.x)={vxoff*(1-cb5)} v(xdco.xc5_6.x)={vxoff*(1-cb5)} v(xdco.xc5_7.x)={vxoff*(1-cb5)}
+ v(xdco.xc5_8.x)={vxoff*(1-cb5)} v(xdco.xc5_9.x)={vxoff*(1-cb5)} v(xdco.xc5_10.x)={vxoff*(1-cb5)} v(xdco.xc5_11.x)={vxoff*(1-cb5)}
+ v(xdco.xc5_12.x)={vxoff*(1-cb5)} v(xdco.xc5_13.x)={vxoff*(1-cb5)} v(xdco.xc5_14.x)={vxoff*(1-cb5)} v(xdco.xc5_15.x)={vxoff*(1-cb5)}
+ v(xdco.xc5_16.x)={vxoff*(1-cb5)} v(xdco.xc5_17.x)={vxoff*(1-cb5)} v(xdco.xc5_18.x)={vxoff*(1-cb5)} v(xdco.xc5_19.x)={vxoff*(1-cb5)}
+ v(xdco.xc5_20.x)={vxoff*(1-cb5)} v(xdco.xc5_21.x)={vxoff*(1-cb5)} v(xdco.xc5_22.x)={vxoff*(1-cb5)} v(xdco.xc5_23.x)={vxoff*(1-cb5)}
+ v(xdco.xc5_24.x)={vxoff*(1-cb5)} v(xdco.xc5_25.x)={vxoff*(1-cb5)} v(xdco.xc5_26.x)={vxoff*(1-cb5)} v(xdco.xc5_27.x)={vxoff*(1-cb5)}
+ v(xdco.xc5_28.x)={vxoff*(1-cb5)} v(xdco.xc5_29.x)={vxoff*(1-cb5)} v(xdco.xc5_30.x)={vxoff*(1-cb5)} v(xdco.xc5_31.x)={vxoff*(1-cb5)}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tmeas={tmeas}
.csparam ncyc={ncyc}
.csparam settle={settle}
.csparam trest={trest}
.csparam vhalf={vregv/2}
.control
tran $&tstep $&tstop 0 $&tstep uic
let nend = 2 + 2*ncyc
meas tran ta when v(ph0)=$&vhalf cross=2 td=$&tmeas
meas tran tb when v(ph0)=$&vhalf cross=$&nend td=$&tmeas
let tper = (tb - ta)/ncyc
echo "tper = $&tper"
meas tran ivs avg i(vreg) from=$&ta to=$&tb
let ireg = -ivs
echo "ireg = $&ireg"
if settle = 0
  wrdata dco_wave.txt v(ph0) i(vreg)
end
if settle > 0
  meas tran vx_ph0 avg v(xdco.xc4_0.x) from=$&ta to=$&tb
  meas tran vx_ph1 avg v(xdco.xc4_1.x) from=$&ta to=$&tb
  meas tran vx_ph2 avg v(xdco.xc4_2.x) from=$&ta to=$&tb
  meas tran tra when v(ph0)=$&vhalf cross=2 td=$&trest
  meas tran trb when v(ph0)=$&vhalf cross=$&nend td=$&trest
  let tper_rest = (trb - tra)/ncyc
  echo "tper_rest = $&tper_rest"
end
quit
.endc
.end
