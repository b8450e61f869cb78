* Lomvar DCO bench deck: frequency and supply currents of the DCO (spice/dco.sp) at a list of
* static codes, one transient a code point, all in one ngspice run; or (the stepped run, below the
* points' loop) one transient that steps the code through a list of points.
*
* Run it in a folder that holds dco_points.inc (benches/dco_meas.py writes it; the lines below
* say what it holds) and a .spiceinit (set num_threads=1; osdi .../bsimcmg.osdi):
*     ngspice -b /path/to/benches/dco.sp
* dco_points.inc holds, in this order:
*   .option seed=N                       only for a mismatch run (before the header's seed=1)
*   .include <corner header>             models, .temp, vdd, vref, cscale, cwire, sigvt1 (signoff's)
*   .include <leaf netlist>              dco_stage dco_cunit dco_fcell dco_fcell0 dco_fload dco_cbuf dco_dummy dco_drv
*   .param mm=0|1                        nominal devices, or a mismatch sample of the seed
*   .param standin=1|0                   ph0 and ckd loads below, or the file's own load
*   .param tramp=T                       en's rise time, 10 steps of the (first) point
*   .ic or .nodeset of the stopped ring  (ph0 high at vreg, ph1 low, ph2 high), by the numerical
*                                        variant
*   .ic of the coarse units' nets        (optional) a switched-off unit's net x at vxoff, the settled
*                                        voltage in the running ring; a switched-on unit's at its
*                                        ring node's stopped level (the first point's code)
*   .options method=trap rshunt=... [gmin=...]
*   .control block that sets:            compose pc (coarse codes), pf (fine codes),
*     pstep (fixed step, 1/50 of the expected period or finer), pt0 (start of the measured
*     cycles), pstop (end of the run); let ncyc (cycles averaged); set startuic (1: uic start);
*     let settle (1: also the mean voltage of the nets of coarse bit 4's first unit on each node)
* Supplies: vreg, the DCO's regulated supply (ring, banks, drivers, first stages), an ideal source
* at the header's vref; vdd, the chip's supply (ckd's and the dummies' second stages, and the
* logic level of en and the code bits). Each is its own source, so the DCO's current on each is
* read apart; the ph0 stand-in has a source of its own.
* Each point prints one line "dcopt K TPER IREG IDD TEND" (index, mean period of ncyc cycles of
* ph0 at vreg/2 from its first crossing after pt0, either way, to the crossing 2 ncyc later, mean
* vreg and vdd currents over those cycles, last simulated time); a
* failed measure prints -1. With settle = 1 a second line "dcovx K VX0 VX1 VX2" gives the mean
* voltage over the same cycles of the nets of coarse bit 4's first unit on ph0, ph1, ph2 (bit 4
* off at the settling code). The script checks every line: TEND short of pstop is an aborted run.
* A stepped run's points file (dco_meas.stepped_points_text) has the same lines up to .options,
* the .ic for its first point's code, and a .control block that sets the variable stepdeck and
* the vectors pc, pf, pon, pt0, pend (a point's code, its code step, the start of its window, its
* end) and sstep, sstop, tedge, nstp, with npt = 0; it prints one dcopt line a point.
.include dco_points.inc
.include ../spice/dco.sp

* supplies and enable: vreg at the header's vref (the regulator's output, ideal here), vdd at the
* header's vdd; en rises 20 ps into the run over tramp (10 steps of the run: an edge in one step
* aborted ngspice) to the logic's level vdd, and the ring starts from the stopped state set by the
* .ic (or .nodeset)
Vreg vreg 0 {vref}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 20p 0 {20p+tramp} {vdd})

* code bits from the logic at vdd, set point by point with alter (0 or vdd); inside the DCO each
* reaches the banks through its driver on vreg (dco_drv)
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

* ph0's load outside the DCO (standin = 1, the DCO bench): the output buffer's first stage with its
* second stage's gate load, as the cell dco_dummy (the same devices the DCO's dummies put on ph1 and
* ph2, spice/dco_dummy.sp), on vreg as in the chip (spice/lomvar.sp: OBUF's first stage on the
* regulator's output) but from a source of its own at vref, so the DCO's current is its own. With
* standin = 0 the points file brings its own load (the buffer bench: the output buffer itself into
* 20 fF, on sources of its own).
.if (standin == 1)
Vregl vregl 0 {vref}
Xob ph0 vregl 0 dco_dummy
* ckd's load: about 2 fF of TSPC clock inputs (divider, retiming flop), as on ph1 and ph2's
* dummy buffers inside the DCO
Cckd ckd 0 {2f*cscale}
.endif

* the supplies as control-language vectors
.csparam vdd=vdd
.csparam vref=vref

* keep only what the measures read (the three unit nets only for settle = 1)
.save v(ph0) i(vreg) i(vdd) v(xdco.xc4_0.x) v(xdco.xc4_1.x) v(xdco.xc4_2.x)
* (the stepped run reads ph1 and ph2 too)
.save v(xdco.ph1) v(xdco.ph2)

.control
set noaskquit
* ph0 swings 0..vreg: its edges are read at vreg/2
let vh = 0.5*vref
* npt: the number of points (the vectors may carry one pad entry: a one-entry compose is a scalar)
let ncross = 2*ncyc + 1
let k = 0
while k < npt
  let cc = pc[k]
  let fc = pf[k]
  let st = pstep[k]
  let tz = pt0[k]
  let te = pstop[k]
  * coarse bits c5..c0 of the binary code, fine bits f0..f62 a thermometer
  foreach b 0 1 2 3 4 5
    let bv = vdd*(floor(cc/2^$b) - 2*floor(cc/2^($b+1)))
    alter vc$b dc = $&bv
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
    let bv = vdd*($i lt fc)
    alter vf$i dc = $&bv
  end
  * tend stays 0 when the transient does not start (a failed operating point)
  let tend = 0
  if startuic > 0
    tran $&st $&te 0 $&st uic
  else
    tran $&st $&te 0 $&st
  end
  let tend = time[length(time)-1]
  * a failed measure keeps the vector's old value, so each one starts at -1
  let ta = -1
  let tb = -1
  let ireg = -1
  let idd = -1
  let vx0 = -1
  let vx1 = -1
  let vx2 = -1
  meas tran ta when v(ph0)=$&vh cross=1 td=$&tz
  meas tran tb when v(ph0)=$&vh cross=$&ncross td=$&tz
  let tper = -1
  if ta > 0
    if tb > ta
      let tper = (tb - ta)/ncyc
      meas tran ireg avg i(vreg) from=$&ta to=$&tb
      meas tran idd avg i(vdd) from=$&ta to=$&tb
      if settle > 0
        meas tran vx0 avg v(xdco.xc4_0.x) from=$&ta to=$&tb
        meas tran vx1 avg v(xdco.xc4_1.x) from=$&ta to=$&tb
        meas tran vx2 avg v(xdco.xc4_2.x) from=$&ta to=$&tb
      end
    end
  end
  echo dcopt $&k $&tper $&ireg $&idd $&tend
  if settle > 0
    echo dcovx $&k $&vx0 $&vx1 $&vx2
  end
  destroy all
  let k = k + 1
end

* The stepped run (a points file that sets the variable stepdeck, and npt = 0 so the loop above
* runs nothing): one transient steps the code through nstp points. Point k's code holds from
* pon[k] (0 for the first: the .ic's code from the start) to pon[k+1]; its bits move to it over
* tedge (a ramp of steps, as en's: an edge in one step aborted ngspice), the ring settles until
* pt0[k], and its period is the mean of ncyc cycles of the ring node (ph0, ph1 or ph2, each at
* vreg/2; the ring's period is every node's) that crosses first after pt0[k], either way, to its
* crossing 2 ncyc later, which must come before pend[k] (the next code's pon), else the point
* reads -1; the supply currents are averaged over the same cycles. Each code source's pwl is built from pc and pf here, one corner
* a point at its pon and one at pon + tedge. One fixed step sstep for the run, to sstop; uic
* (startuic = 1) or an operating point start.
if $?stepdeck
  let np2 = 4*nstp - 2
  foreach b 0 1 2 3 4 5
    let w = vector(np2)
    let w[0] = 0
    let w[1] = vdd*(floor(pc[0]/2^$b) - 2*floor(pc[0]/2^($b+1)))
    let k = 1
    while k < nstp
      let w[4*k-2] = pon[k]
      let w[4*k-1] = w[4*k-3]
      let w[4*k] = pon[k] + tedge
      let w[4*k+1] = vdd*(floor(pc[k]/2^$b) - 2*floor(pc[k]/2^($b+1)))
      let k = k + 1
    end
    alter vc$b pwl = w
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
    let w = vector(np2)
    let w[0] = 0
    let w[1] = vdd*($i lt pf[0])
    let k = 1
    while k < nstp
      let w[4*k-2] = pon[k]
      let w[4*k-1] = w[4*k-3]
      let w[4*k] = pon[k] + tedge
      let w[4*k+1] = vdd*($i lt pf[k])
      let k = k + 1
    end
    alter vf$i pwl = w
  end
  let tend = 0
  if startuic > 0
    tran $&sstep $&sstop 0 $&sstep uic
  else
    tran $&sstep $&sstop 0 $&sstep
  end
  let tend = time[length(time)-1]
  let k = 0
  while k < nstp
    let tz = pt0[k]
    let tq = pend[k]
    * the ring node that crosses first after pt0 (ph0, ph1 and ph2 take turns every sixth of a
    * period), and its crossing 2 ncyc later
    let ta = -1
    let tb = -1
    let tn = -1
    let ireg = -1
    let idd = -1
    let tbest = tq
    let nbest = -1
    foreach nd 0 1 2
      let tn = -1
      if $nd = 0
        meas tran tn when v(ph0)=$&vh cross=1 td=$&tz
      end
      if $nd = 1
        meas tran tn when v(xdco.ph1)=$&vh cross=1 td=$&tz
      end
      if $nd = 2
        meas tran tn when v(xdco.ph2)=$&vh cross=1 td=$&tz
      end
      if tn > 0
        if tn < tbest
          let tbest = tn
          let nbest = $nd
        end
      end
    end
    * that node's crossings measured again from 4 steps before the first: ngspice 45's meas
    * skips a crossing in the first step after td and misplaces one in the second (0.09 ps in
    * run DB-2's (8, 0); docs/dco.md)
    let tw = tbest - 4*sstep
    if nbest = 0
      meas tran ta when v(ph0)=$&vh cross=1 td=$&tw
      meas tran tb when v(ph0)=$&vh cross=$&ncross td=$&tw
    end
    if nbest = 1
      meas tran ta when v(xdco.ph1)=$&vh cross=1 td=$&tw
      meas tran tb when v(xdco.ph1)=$&vh cross=$&ncross td=$&tw
    end
    if nbest = 2
      meas tran ta when v(xdco.ph2)=$&vh cross=1 td=$&tw
      meas tran tb when v(xdco.ph2)=$&vh cross=$&ncross td=$&tw
    end
    let tper = -1
    if ta > 0
      if tb > ta
        if tb < tq
          let tper = (tb - ta)/ncyc
          meas tran ireg avg i(vreg) from=$&ta to=$&tb
          meas tran idd avg i(vdd) from=$&ta to=$&tb
        end
      end
    end
    echo dcopt $&k $&tper $&ireg $&idd $&tend
    let k = k + 1
  end
end
.endc
.end
