* Lomvar loop bench, preset codes: the DCO with its output buffer at one code, open loop, and its
* frequency over six periods after start-up (benches/loop.py searches the band and the fine code
* that give N x 250 MHz with it, one run a code).
*
* A plain deck: copy it into a run folder beside its included files and run `ngspice -b loop_dco.sp`:
*   loop_paths.inc       the corner's header, the leaf netlist, the levels, the dco_code helper
*   loop_dco_param.inc   .param coarse fine (the code)
* Prints `dcopt TA TB`: the 3rd and 9th rising mid-level crossings of ph0 (s).
.include loop_paths.inc
.include loop_dco_param.inc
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
* the loop's load on ph0: its output buffer driving the specified 20 fF
Xbuf ph0 out vreg vp 0 obuf
Cload out 0 20f
.csparam vmid={vdd/2}
.options method=trap
.control
tran 4p 6n 0 4p uic
meas tran ta when v(ph0)=$&vmid rise=3
meas tran tb when v(ph0)=$&vmid rise=9
echo "dcopt $&ta $&tb"
.endc
.end
