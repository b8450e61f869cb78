* Lomvar buffer bench deck: the DCO (spice/dco.sp) drives the output buffer OBUF (spice/obuf.sp)
* into 20 fF; the duty of clk_out at a list of frequencies and supplies for one mismatch seed (or
* nominal devices).
*
* Run it in a folder that holds buffer.inc (benches/buffer.py writes it, one a seed; the lines
* below say what it holds) and a .spiceinit (set num_threads=1; osdi .../bsimcmg.osdi):
*     ngspice -b /path/to/benches/buffer.sp
* buffer.inc holds, in this order:
*   .option seed=S                  the seed's draw of delvtrand (ngspice keeps the first seed,
*                                   so it comes before the header's seed=1)
*   .include <corner header>        models, .temp, vdd, vref, cscale, cwire, sigvt1 (signoff's)
*   .include <leaf netlist>         dco_stage dco_cunit dco_fcell dco_cbuf dco_dummy dco_drv obuf
*   .param mm=1                     every device of the DCO and OBUF takes its delvtrand,
*                                   sigvt1/sqrt(nfin) x agauss (mm=0: nominal devices)
*   .control block that sets:       compose pc, pf (coarse and fine codes, one a run), pvdd (the
*     run's vdd), pstep (fixed step, 1/210 of the expected period), pstop (run length); let npt
* Supplies: vreg, the DCO's and OBUF's first stage's regulated supply, an ideal source at the
* header's vref, held in every run; vdd (the DCO's ckd and dummy second stages, OBUF's stages 2-4,
* and the logic level of en and the code bits) is set run by run to pvdd (alter).
* For run K the deck writes clk_out and ph0 against time to bufK (wrdata); benches/buffer.py reads
* clk_out's duty at the run's vdd/2 and ph0's at vref/2 from them. The codes and vdd alter the
* sources between the runs, so one draw of the devices serves every run: one seed is one chip.
.include buffer.inc
.include ../spice/dco.sp

* the regulator's output (ideal, held) and the chip's supply (set a run at a time with alter)
Vreg vreg 0 {vref}
Vdd vdd 0 {vdd}
* en rises 20 ps into the run to the logic's level, the run's vdd: the ring starts from the
* stopped state set by .ic below
Venu enu 0 pwl(0 0 20p 0 30p 1)
Ben en 0 v=v(enu)*v(vdd)

* code bits from the logic at vdd, set a run at a time with alter (0 or the run's vdd)
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Vc5 c5 0 dc 0
Vf0 f0 0 dc 0
Vf1 f1 0 dc 0
Vf2 f2 0 dc 0
Vf3 f3 0 dc 0
Vf4 f4 0 dc 0
Vf5 f5 0 dc 0
Vf6 f6 0 dc 0
Vf7 f7 0 dc 0
Vf8 f8 0 dc 0
Vf9 f9 0 dc 0
Vf10 f10 0 dc 0
Vf11 f11 0 dc 0
Vf12 f12 0 dc 0
Vf13 f13 0 dc 0
Vf14 f14 0 dc 0
Vf15 f15 0 dc 0
Vf16 f16 0 dc 0
Vf17 f17 0 dc 0
Vf18 f18 0 dc 0
Vf19 f19 0 dc 0
Vf20 f20 0 dc 0
Vf21 f21 0 dc 0
Vf22 f22 0 dc 0
Vf23 f23 0 dc 0
Vf24 f24 0 dc 0
Vf25 f25 0 dc 0
Vf26 f26 0 dc 0
Vf27 f27 0 dc 0
Vf28 f28 0 dc 0
Vf29 f29 0 dc 0
Vf30 f30 0 dc 0
Vf31 f31 0 dc 0
Vf32 f32 0 dc 0
Vf33 f33 0 dc 0
Vf34 f34 0 dc 0
Vf35 f35 0 dc 0
Vf36 f36 0 dc 0
Vf37 f37 0 dc 0
Vf38 f38 0 dc 0
Vf39 f39 0 dc 0
Vf40 f40 0 dc 0
Vf41 f41 0 dc 0
Vf42 f42 0 dc 0
Vf43 f43 0 dc 0
Vf44 f44 0 dc 0
Vf45 f45 0 dc 0
Vf46 f46 0 dc 0
Vf47 f47 0 dc 0
Vf48 f48 0 dc 0
Vf49 f49 0 dc 0
Vf50 f50 0 dc 0
Vf51 f51 0 dc 0
Vf52 f52 0 dc 0
Vf53 f53 0 dc 0
Vf54 f54 0 dc 0
Vf55 f55 0 dc 0
Vf56 f56 0 dc 0
Vf57 f57 0 dc 0
Vf58 f58 0 dc 0
Vf59 f59 0 dc 0
Vf60 f60 0 dc 0
Vf61 f61 0 dc 0
Vf62 f62 0 dc 0

Xdco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vdd 0 dco

* the device under test: ph0 into the output buffer (stage 1 on vreg, as in spice/lomvar.sp),
* its output into the clock load
Xob ph0 clk_out vreg vdd 0 obuf
* the specification's 20 fF clock load, an ideal capacitor, so it follows cscale
Cl clk_out 0 {20f*cscale}
* ckd's load: about 2 fF of TSPC clock inputs (divider, retiming flop), as the DCO's dummy
* buffers carry on ph1 and ph2
Cckd ckd 0 {2f*cscale}

* the stopped ring (en low: ph0 high at vreg, ph1 low, ph2 high), set directly (uic); rshunt
* (1 Tohm on every node) holds the nets behind open coarse switches
.ic v(ph0)={vref} v(xdco.ph1)=0 v(xdco.ph2)={vref}
.options method=trap rshunt=1e12

.save v(clk_out) v(ph0)

.control
set noaskquit
set wr_singlescale
let k = 0
while k < npt
  let cc = pc[k]
  let fc = pf[k]
  let st = pstep[k]
  let te = pstop[k]
  let vl = pvdd[k]
  alter vdd dc = $&vl
  * coarse bits c5..c0 of the binary code, fine bits f0..f62 a thermometer
  foreach b 0 1 2 3 4 5
    let bv = vl*(floor(cc/2^$b) - 2*floor(cc/2^($b+1)))
    alter vc$b dc = $&bv
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
    let bv = vl*($i lt fc)
    alter vf$i dc = $&bv
  end
  * trap at a fixed step of 1/210 of the expected period: at least 200 steps a cycle
  tran $&st $&te 0 $&st uic
  wrdata buf$&k v(clk_out) v(ph0)
  let tend = time[length(time)-1]
  echo bufrun $&k $&tend
  destroy all
  let k = k + 1
end
.endc
.end
