* Lomvar loop bench, preset codes: the DCO with its output buffer at one code, open loop, and its
* frequency over a few periods (benches/loop.py searches the band and the fine code that give
* N x 250 MHz with it, one run a code).
*
* A plain deck: copy it into a run folder beside its included files and run `ngspice -b loop_dco.sp`:
*   loop_paths.inc       the corner's header, the leaf netlist, the levels, the dco_code helper
*   loop_dco_param.inc   .param coarse fine (the code), reg (1: the regulator itself makes vreg),
*                        tstop, ka kb tda (the rising mid-level crossings of ph0 measured: the ka-th
*                        and kb-th after tda)
* The run stops at the kb-th rise after tda, whatever the ring's frequency (the control block);
* tstop only bounds it. Prints `dcopt TA TB`: the ka-th and kb-th rising mid-level crossings of
* ph0 after tda (s), and `tab = T`, the time between them from one trig/targ measure, which
* benches/loopdeck.py reads.
.include loop_paths.inc
.include loop_dco_param.inc
Vdd vp 0 {vdd}
Ven en 0 PWL(0 0 20p {vdd})
.if (reg == 1)
* the regulator itself (spice/ldo.sp) from vdd, started settled as in the whole-loop deck; its
* vreg sits a fraction of a millivolt under vref at the DCO's load, which moves the ring by about
* 0.1 % (docs/loop.md, C-5): the search's codes are measured at an ideal vref, this run at the
* chosen code gives the ratio between the two
Vlref vlref 0 {vref}
Xldo vp vlref vreg 0 ldo
.ic v(vreg)={vref} v(xldo.vf)={vref} v(xldo.npor)={vdd}
.else
* the DCO's regulated supply: an ideal source at the corner's vref
Vreg vreg 0 {vref}
.endif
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
.csparam tstop={tstop}
.csparam ka={ka}
.csparam kb={kb}
.csparam tda={tda}
.options method=trap
.control
* The run's end is the kb-th rise of ph0 after tda (docs/loop.md, the preset search's runs): a
* pause at the first low point after tda, then at each crossing of the mid-level, each counted
* here, 2 kb pauses in all; the run stays paused at the kb-th rise and is measured there. A run
* at any code and corner is then as long as the rises it reads and no longer (a fixed 3.5 ns left
* the 7th rise out below about 1.8-2.0 GHz: the N = 10 search at tt, every search at ss). A ring
* that has not given its kb-th rise by tstop ends the run there and the measure below fails. (A pause within
* 1 ps of tstop counts as the end: a `resume` after the end would start the run again.) A time
* in a stop condition is also a breakpoint of the run: at tda = 0 ngspice warns that it lies in
* the past, so the search's runs (tda = 0) name no time; the regulated run's breakpoint at tda
* moved its 16th rise by 0.01 ps, the printed 7th digit, against a run without it (docs/loop.md).
let nrise = 0
let wantup = 0
if tda > 0
  stop when time > $&tda when v(ph0) < $&vmid
else
  stop when v(ph0) < $&vmid
end
tran 4p $&tstop 0 4p uic
while vecmax(time) < tstop - 1p
  if wantup > 0
    let nrise = nrise + 1
  end
  if nrise >= kb
    break
  end
  delete all
  if wantup > 0
    stop when v(ph0) < $&vmid
    let wantup = 0
  else
    stop when v(ph0) > $&vmid
    let wantup = 1
  end
  resume
end
delete all
meas tran ta when v(ph0)=$&vmid rise=$&ka td=$&tda
meas tran tb when v(ph0)=$&vmid rise=$&kb td=$&tda
* the interval itself: a measure keeps 7 significant digits and echo prints 6, so TB - TA from the
* echo lost up to 0.1 ps at 13 ns, 3.3e-5 of the regulated run's 3 ns, 0.024 fine LSB at 5 GHz
meas tran tab trig v(ph0) val=$&vmid rise=$&ka td=$&tda targ v(ph0) val=$&vmid rise=$&kb td=$&tda
echo "dcopt $&ta $&tb"
.endc
.end
