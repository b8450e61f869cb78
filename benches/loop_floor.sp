* Lomvar loop bench, numerical floor: the DCO and its output buffer open loop at one code (the
* loop's preset), the reference source beside them for its breakpoints, on the loop run's time
* step. The jitter of its clock is what the integration alone makes at that step: the floor the
* loop's deterministic jitter figures stand beside (design review L1). A deck of its own rather
* than a copy inside the loop deck: the copy cost half the loop's time again (docs/loop.md).
*
* A plain deck: copy it into a run folder beside its included files and run `ngspice -b loop_floor.sp`:
*   loop_paths.inc        the corner's header, the leaf netlist, the levels, the dco_code helper
*   loop_floor_param.inc  .param coarse fine tstep tstop (and .csparam tstep tstop)
*   loop_floor_ref.inc    the reference source Vref (250 MHz, 10 ps edges), as in the loop deck
* Writes loop_floor.dat (the buffer's output, wrdata).
.include loop_paths.inc
.include loop_floor_param.inc
.include loop_floor_ref.inc
Vdd vp 0 {vdd}
* the DCO's regulated supply: an ideal source at the corner's vref (the whole-loop deck has the
* regulator; its vreg settles at vref)
Vreg vreg 0 {vref}
Ven en 0 PWL(0 0 20p {vdd})
Xcode c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ 0 dco_code coarse={coarse} fine={fine} vh={vdd}
Xdco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vp 0 dco
* the loop's loads: the output buffer driving the specified 20 fF
Xbuf ph0 out vreg vp 0 obuf
Cload out 0 20f
* the same options as the loop deck
.options method=trap klu
.control
save v(out)
tran $&tstep $&tstop 0 $&tstep uic
set numdgt=12
wrdata loop_floor.dat v(out)
echo loop floor deck done
.endc
.end
