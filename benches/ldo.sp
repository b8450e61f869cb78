* Lomvar LDO bench deck: the DCO's supply regulator (spice/ldo.sp) and the DCO (spice/dco.sp) it
* feeds, in three circuits chosen by the parameter `mode`:
*   mode 1  the DCO on an ideal vreg (Vreg) with its control bits from vdd-level sources through
*           its drivers (design review M1): frequency and vreg current at static codes, vreg and vdd
*   mode 2  the regulator alone on an equivalent load fitted to the DCO (Iload + Gload + Cload on
*           vreg): operating points, dropout, vdd steps, load steps, .noise, power-up, uic start
*   mode 3  the DCO on the regulator, across a vdd step (the check of mode 1 + mode 2's combination)
*
* Run it in a folder that holds ldo_run.inc and a .spiceinit (set num_threads=1; osdi bsimcmg):
*     ngspice -b /path/to/benches/ldo.sp
* benches/ldo.py writes ldo_run.inc; it holds, in this order:
*   .include <corner header>             models, .temp, vdd, vref, rscale, cscale, cwire, sigvt1
*   .include <leaf netlist>              the DCO's leaves and ldo
*   .include <spice/dco.sp>              the DCO level (every mode; used in modes 1 and 3)
*   .param mode=1|2|3 mm=0 and the run's values:
*     vdd0 vdd1 tup tdn tedge            vdd: vdd0, then vdd1 from tup, vdd0 again from tdn (edges
*                                        of tedge); mode 1 holds vdd0 (dc, altered point by point)
*     vregv                              mode 1: Vreg's value
*     iload gload vgref cload dil tload  mode 2: the load at vreg (below) and its step by dil
*     rvn                                mode 2: the resistor whose thermal noise is vref's
*     tramp                              en's rise (modes 1, 3)
*   .ic lines of the run (ring nodes; the regulator's vreg, filter and one-shot nodes)
*   .options and the .control block: analyses, measures, wrdata of the waveforms it reads
*
* Nodes: vdd, vref (the cell's vref pin), vreg, ph0 (ring node), en.

.include ldo_run.inc

* vdd: in mode 1 a dc source (the points alter it); else vdd0, vdd1 from tup, vdd0 from tdn, edges
* of tedge (a step up and a step down; a power-up run sets vdd0 = 0; a constant run vdd0 = vdd1)
.if (mode == 1)
Vdd vdd 0 dc {vdd0}
.else
Vdd vdd 0 pwl(0 {vdd0} {tup} {vdd0} {tup+tedge} {vdd1} {tdn} {vdd1} {tdn+tedge} {vdd0})
.endif

* vref from the chip: the header's vref with its own noise (assumed 100 nV/rtHz white, docs/ldo.md):
* the thermal noise of rvn at the run's temperature (ldo.py sets rvn = (100n)^2 / 4kT), buffered by a
* noiseless unity VCVS so the cell sees a stiff source; no current flows in rvn (ac 1: .noise's input)
Vrefs vrefs 0 dc {vref} ac 1
Rvn vrefs vrefn {rvn}
Evref vref 0 vrefn 0 1

.if (mode == 1)
* the DCO's supply held by an ideal source
Vreg vreg 0 dc {vregv}
.endif

.if (mode == 2)
Xldo vdd vref vreg 0 ldo
* equivalent load fitted to the DCO (ldo.py, from mode 1's runs): its current at vref, its
* incremental conductance about vgref (a noiseless VCCS: the DCO's own noise is not the
* regulator's; vgref = vref, or 0 for a plain conductance at power-up) and the capacitance of its
* supply net; Istep adds dil at tload over 100 ps (load steps; else dil = 0)
Iload vreg 0 dc {iload}
Istep vreg 0 pwl(0 0 {tload} 0 {tload+100p} {dil})
Vgref gref 0 dc {vgref}
Gload vreg 0 vreg gref {gload}
Cload vreg 0 {cload}
.endif

.if (mode == 3)
Xldo vdd vref vreg 0 ldo
.endif

.if (abs(mode - 2) > 0.5)
* en and the code bits come from the logic at vdd: each follows vdd (through a steady bit or across
* a vdd step) into its driver inside the DCO. en rises 20 ps into the run over tramp; the ring starts
* from the stopped state set by the .ic. The bits are VCVS from vdd of gain 0 or 1 (the points alter
* the gains).
Ben en 0 v = v(vdd)*min(1, max(0, (time - 20p)/tramp))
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

* ph0's load outside the DCO: the output buffer's first stage with its second stage's gate load
* (the cell dco_dummy, on vreg as the real one is); ckd's: about 2 fF of TSPC clock inputs
Xob ph0 vreg 0 dco_dummy
Cckd ckd 0 {2f*cscale}
.endif

.end
