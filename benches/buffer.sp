* Lomvar buffer bench deck: the DCO (spice/dco.sp) drives the output buffer OBUF (spice/obuf.sp)
* into 20 fF; clk_out's duty at a list of codes and supplies for one mismatch seed (or nominal
* devices), all in ONE transient: the ring starts from rest at the first segment's code, and each
* later segment switches the codes or vdd while it runs.
*
* Run it in a folder that holds buffer.inc (benches/buffer.py writes it, one a seed; the lines
* below say what it holds) and a .spiceinit (set num_threads=1; osdi .../bsimcmg.osdi):
*     ngspice -b /path/to/benches/buffer.sp
* buffer.inc holds, in this order:
*   .option seed=S                  the seed's draw of delvtrand (ngspice keeps the first seed,
*                                   so it comes before the header's seed=1)
*   .include <corner header>        models, .temp, vdd, vref, cscale, cwire, sigvt1 (signoff's)
*   .include <leaf netlist>         dco_stage dco_cunit dco_fcell dco_fcell0 dco_fload dco_cbuf dco_dummy dco_drv
*                                   dco_fdrv obuf
*   .param mm=1 copies=0|1 vdda=A vddb=B
*                                   mm = 1: every device of the DCO and OBUF takes its delvtrand,
*                                   sigvt1/sqrt(nfin) x agauss (mm=0: nominal devices);
*                                   copies = 1 (nominal runs only): two more OBUFs on vdd sources
*                                   of their own at A and B, each into its own 20 fF, driven by
*                                   an ideal copy of ph0 (below)
*   .control block that sets, one entry a segment: compose pc, pf (coarse and fine code), pv
*     (vdd), pset (settling: the segment's cycles start at its first clk_out edge this long after
*     its switch), pncyc (whole cycles read), ptail (time run on after them before the next
*     switch); let nseg, tstep (the fixed largest step), tstop (a bound on the run)
* The segments run in turn: the deck stops the transient (stop when, resume) at clk_out's
* crossings of vdd/2, and after the last edge of a segment's pncyc cycles (and ptail) switches to
* the next segment's codes and vdd and prints "bufsw K T" (segment K ended at T). The run ends
* after the last segment; it writes time, clk_out, ph0 (and clk_a, clk_b) to buf0 (wrdata).
* Supplies: vreg, the DCO's and OBUF's first stage's regulated supply, an ideal source at the
* header's vref, held; vdd (the DCO's ckd and dummy second stages, OBUF's stages 2-4, and the logic
* level of en and the code bits, which follow it) an ideal buffer of a 5 ps RC on a source set a
* segment at a time. vdd moves the ring only through ckd's second stage and the code bits' level
* into drivers on vreg (ph0's duty at vref/2 moved by at most 0.004 % between 0.665 and 0.735 V,
* run R-5, tt, nominal), so a run can step vdd and read clk_out at each level in turn on one ring.
* The code bits: a VCVS of vdd each (gain 0 or 1, set with alter): a switch is a step, which the
* DCO's drivers (dco_drv, dco_fdrv on vreg) turn into their own edges.
.include buffer.inc
.include ../spice/dco.sp

* the regulator's output (ideal, held) and the chip's supply: a source set a segment at a time,
* through a 5 ps RC and an ideal buffer (it starts at the header's vdd: .ic below)
Vreg vreg 0 {vref}
Vdds vdds 0 dc {vdd}
Rdds vdds vddf 5k
Cdds vddf 0 1f
Edd vdd 0 vddf 0 1
* en rises 20 ps into the run to the logic's level, vdd: the ring starts from the stopped state
* set by .ic below
Venu enu 0 pwl(0 0 20p 0 30p 1)
Ben en 0 v=v(enu)*v(vdd)

* code bits from the logic at vdd: a VCVS of vdd each, gain 0 or 1 set a segment at a time (alter)
Ec0 c0 0 vdd 0 0
Ec1 c1 0 vdd 0 0
Ec2 c2 0 vdd 0 0
Ec3 c3 0 vdd 0 0
Ec4 c4 0 vdd 0 0
Ec5 c5 0 vdd 0 0
Ef0 f0 0 vdd 0 0
Ef1 f1 0 vdd 0 0
Ef2 f2 0 vdd 0 0
Ef3 f3 0 vdd 0 0
Ef4 f4 0 vdd 0 0
Ef5 f5 0 vdd 0 0
Ef6 f6 0 vdd 0 0
Ef7 f7 0 vdd 0 0
Ef8 f8 0 vdd 0 0
Ef9 f9 0 vdd 0 0
Ef10 f10 0 vdd 0 0
Ef11 f11 0 vdd 0 0
Ef12 f12 0 vdd 0 0
Ef13 f13 0 vdd 0 0
Ef14 f14 0 vdd 0 0
Ef15 f15 0 vdd 0 0
Ef16 f16 0 vdd 0 0
Ef17 f17 0 vdd 0 0
Ef18 f18 0 vdd 0 0
Ef19 f19 0 vdd 0 0
Ef20 f20 0 vdd 0 0
Ef21 f21 0 vdd 0 0
Ef22 f22 0 vdd 0 0
Ef23 f23 0 vdd 0 0
Ef24 f24 0 vdd 0 0
Ef25 f25 0 vdd 0 0
Ef26 f26 0 vdd 0 0
Ef27 f27 0 vdd 0 0
Ef28 f28 0 vdd 0 0
Ef29 f29 0 vdd 0 0
Ef30 f30 0 vdd 0 0
Ef31 f31 0 vdd 0 0
Ef32 f32 0 vdd 0 0
Ef33 f33 0 vdd 0 0
Ef34 f34 0 vdd 0 0
Ef35 f35 0 vdd 0 0
Ef36 f36 0 vdd 0 0
Ef37 f37 0 vdd 0 0
Ef38 f38 0 vdd 0 0
Ef39 f39 0 vdd 0 0
Ef40 f40 0 vdd 0 0
Ef41 f41 0 vdd 0 0
Ef42 f42 0 vdd 0 0
Ef43 f43 0 vdd 0 0
Ef44 f44 0 vdd 0 0
Ef45 f45 0 vdd 0 0
Ef46 f46 0 vdd 0 0
Ef47 f47 0 vdd 0 0
Ef48 f48 0 vdd 0 0
Ef49 f49 0 vdd 0 0
Ef50 f50 0 vdd 0 0
Ef51 f51 0 vdd 0 0
Ef52 f52 0 vdd 0 0
Ef53 f53 0 vdd 0 0
Ef54 f54 0 vdd 0 0
Ef55 f55 0 vdd 0 0
Ef56 f56 0 vdd 0 0
Ef57 f57 0 vdd 0 0
Ef58 f58 0 vdd 0 0
Ef59 f59 0 vdd 0 0
Ef60 f60 0 vdd 0 0
Ef61 f61 0 vdd 0 0
Ef62 f62 0 vdd 0 0

Xdco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vdd 0 dco

* the device under test: ph0 into the output buffer (stage 1 on vreg, as in spice/lomvar.sp),
* its output into the clock load. The DCO and OBUF come first and in this order, so a seed draws
* the same devices as in the bench's earlier decks.
Xob ph0 clk_out vreg vdd 0 obuf
* the specification's 20 fF clock load, an ideal capacitor, so it follows cscale
Cl clk_out 0 {20f*cscale}
* ckd's load: about 2 fF of TSPC clock inputs (divider, retiming flop), as the DCO's dummy
* buffers carry on ph1 and ph2
Cckd ckd 0 {2f*cscale}

* nominal runs only: OBUF at the two other supplies on the same ring, at the same time. An ideal
* copy of ph0 drives each, so ph0 keeps its one OBUF load and every copy sees its waveform
.if (copies == 1)
Eph ph0c 0 ph0 0 1
Vdda vdda 0 {vdda}
Xoba ph0c clk_a vreg vdda 0 obuf
Cla clk_a 0 {20f*cscale}
Vddb vddb 0 {vddb}
Xobb ph0c clk_b vreg vddb 0 obuf
Clb clk_b 0 {20f*cscale}
.endif

* the stopped ring (en low: ph0 high at vreg, ph1 low, ph2 high), set directly (uic); rshunt
* (1 Tohm on every node) holds the nets behind open coarse switches
.ic v(ph0)={vref} v(xdco.ph1)=0 v(xdco.ph2)={vref} v(vddf)={vdd}
.options method=trap rshunt=1e12

.save v(clk_out) v(ph0) v(clk_a) v(clk_b)
.csparam copies=copies

.control
set noaskquit
set wr_singlescale
let k = 0
* segment 0's codes and vdd, then the transient from rest until its settling ends
let cc = pc[0]
let fc = pf[0]
let vl = pv[0]
alter vdds dc = $&vl
foreach b 0 1 2 3 4 5
  let bv = floor(cc/2^$b) - 2*floor(cc/2^($b+1))
  alter ec$b gain = $&bv
end
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
  let bv = $i lt fc
  alter ef$i gain = $&bv
end
let ts = pset[0]
stop when time gt $&ts
tran $&tstep $&tstop 0 $&tstep uic
while k < nseg
  delete all
  * the segment's cycles: from clk_out's first edge after its settling, 2 ncyc edges more
  let lv = 0.5*pv[k]
  let nedge = 2*pncyc[k] + 1
  let nt = length(time)
  let hi = v(clk_out)[nt-1] gt lv
  let e = 0
  while e < nedge
    if hi
      stop when v(clk_out) lt $&lv
    else
      stop when v(clk_out) gt $&lv
    end
    resume
    delete all
    let hi = 1 - hi
    let e = e + 1
  end
  let nt = length(time)
  let tsw = time[nt-1] + ptail[k]
  if ptail[k] > 0
    stop when time gt $&tsw
    resume
    delete all
  end
  let nt = length(time)
  let tsw = time[nt-1]
  echo bufsw $&k $&tsw
  let k = k + 1
  if k < nseg
    let cc = pc[k]
    let fc = pf[k]
    let vl = pv[k]
    alter vdds dc = $&vl
    foreach b 0 1 2 3 4 5
      let bv = floor(cc/2^$b) - 2*floor(cc/2^($b+1))
      alter ec$b gain = $&bv
    end
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
      let bv = $i lt fc
      alter ef$i gain = $&bv
    end
    let ts = tsw + pset[k]
    stop when time gt $&ts
    resume
  end
end
if copies = 1
  wrdata buf0 v(clk_out) v(ph0) v(clk_a) v(clk_b)
else
  wrdata buf0 v(clk_out) v(ph0)
end
echo bufend $&nseg
.endc
.end
