* dco: Lomvar's digitally controlled oscillator (a level: leaves and ideal parts only).
* Ports: en c0 c1 c2 c3 c4 c5 f0 ... f62 ph0 ckd vreg vdd vss
*   en low stops the ring (ph0 high); c5..c0 the binary coarse code; f0..f62 the thermometer
*   fine code. A higher code adds load and lowers the frequency (design review R1).
*   vreg: the DCO's own supply from the regulator (spice/ldo.sp); vdd: the chip's supply, used
*   here only by ckd's level-restoring second stage and the dummies' (design review M4).
* Supplies: the ring, both banks, the dummies, ckd's first stage and the 70 control drivers run
* from vreg; en and the 69 code bits come from the logic at vdd and reach the ring and the banks
* only through dco_drv and dco_fdrv (design review M1), so a step of vdd moves no load of the ring.
*   ph0: the ring node that feeds the output buffer (outside, its only load is the buffer's
*   first stage, an inverter of an RVT pmos and an SLVT nmos, 8/8 fins (spice/obuf.sp)); ckd: a buffered copy for the divider and retiming flop.
* Ring: three dco_stage (NAND stages; en_r on stage 0, vreg on the others): ph2 -> ph0 -> ph1 -> ph2.
* Equal loads on the three nodes: ph0 carries the ckd buffer here and the output buffer's first
* stage outside; ph1 and ph2 each carry a dco_dummy (that inverter) and a dummy dco_cbuf.
* Coarse bank: bit k is 2^k dco_cunit cells, each with its own switch and net (R5). Units are
* dealt to ph0, ph1, ph2 in turn over the whole bank (unit u of the bank goes to node u mod 3),
* so each node holds 21 units and each bit is spread within one unit of even.
* Fine bank: cell i goes to node i mod 3, so each node holds 21 cells and consecutive codes
* step different nodes by about the same amount. On ph1 and ph2 the cell is dco_fcell (a pmos
* that inverts over the upper part of the swing); on ph0, which OBUF reads, dco_fcell0 (a pmos and
* an nmos that switch together, over the whole swing) and a fixed load dco_fload: a dco_fcell on
* ph0 slowed ph0's fall more than its rise and moved clk_out's duty with the fine code.
* Sizes and reasons: the leaves and docs/dco.md (tools/dco_size on benches/tables).
.subckt dco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vdd vss
* ring
Xs0 ph2 en_r ph0 vreg vss dco_stage
Xs1 ph0 vreg ph1 vreg vss dco_stage
Xs2 ph1 vreg ph2 vreg vss dco_stage
* ckd buffer on ph0; equal dummies on ph1 and ph2 (output-buffer stand-in and cbuf input)
Xckd ph0 ckd vreg vdd vss dco_cbuf
Xd1 ph1 vreg vss dco_dummy
Xb1 ph1 nd1 vreg vdd vss dco_cbuf
Xd2 ph2 vreg vss dco_dummy
Xb2 ph2 nd2 vreg vdd vss dco_cbuf
* the dummy buffers drive what ckd drives outside, about 2 fF of TSPC clock inputs, so their
* inputs load ph1 and ph2 as Xckd loads ph0 (an unloaded 6/6 output also stalls ngspice)
Cnd1 nd1 vss {2f*cscale}
Cnd2 nd2 vss {2f*cscale}
* control drivers on vreg (design review M1): en and the coarse bits through dco_drv (two
* inverters: en_r and cr0..cr5 follow en and c0..c5, 0..vreg); the fine bits through dco_fdrv
* (one inverter: fr0..fr62 are f0..f62 inverted, 0..vreg, as dco_fcell takes them)
Xen en en_r vreg vss dco_drv
Xdc0 c0 cr0 vreg vss dco_drv
Xdc1 c1 cr1 vreg vss dco_drv
Xdc2 c2 cr2 vreg vss dco_drv
Xdc3 c3 cr3 vreg vss dco_drv
Xdc4 c4 cr4 vreg vss dco_drv
Xdc5 c5 cr5 vreg vss dco_drv
Xdf0 f0 fr0 vreg vss dco_fdrv
Xdf1 f1 fr1 vreg vss dco_fdrv
Xdf2 f2 fr2 vreg vss dco_fdrv
Xdf3 f3 fr3 vreg vss dco_fdrv
Xdf4 f4 fr4 vreg vss dco_fdrv
Xdf5 f5 fr5 vreg vss dco_fdrv
Xdf6 f6 fr6 vreg vss dco_fdrv
Xdf7 f7 fr7 vreg vss dco_fdrv
Xdf8 f8 fr8 vreg vss dco_fdrv
Xdf9 f9 fr9 vreg vss dco_fdrv
Xdf10 f10 fr10 vreg vss dco_fdrv
Xdf11 f11 fr11 vreg vss dco_fdrv
Xdf12 f12 fr12 vreg vss dco_fdrv
Xdf13 f13 fr13 vreg vss dco_fdrv
Xdf14 f14 fr14 vreg vss dco_fdrv
Xdf15 f15 fr15 vreg vss dco_fdrv
Xdf16 f16 fr16 vreg vss dco_fdrv
Xdf17 f17 fr17 vreg vss dco_fdrv
Xdf18 f18 fr18 vreg vss dco_fdrv
Xdf19 f19 fr19 vreg vss dco_fdrv
Xdf20 f20 fr20 vreg vss dco_fdrv
Xdf21 f21 fr21 vreg vss dco_fdrv
Xdf22 f22 fr22 vreg vss dco_fdrv
Xdf23 f23 fr23 vreg vss dco_fdrv
Xdf24 f24 fr24 vreg vss dco_fdrv
Xdf25 f25 fr25 vreg vss dco_fdrv
Xdf26 f26 fr26 vreg vss dco_fdrv
Xdf27 f27 fr27 vreg vss dco_fdrv
Xdf28 f28 fr28 vreg vss dco_fdrv
Xdf29 f29 fr29 vreg vss dco_fdrv
Xdf30 f30 fr30 vreg vss dco_fdrv
Xdf31 f31 fr31 vreg vss dco_fdrv
Xdf32 f32 fr32 vreg vss dco_fdrv
Xdf33 f33 fr33 vreg vss dco_fdrv
Xdf34 f34 fr34 vreg vss dco_fdrv
Xdf35 f35 fr35 vreg vss dco_fdrv
Xdf36 f36 fr36 vreg vss dco_fdrv
Xdf37 f37 fr37 vreg vss dco_fdrv
Xdf38 f38 fr38 vreg vss dco_fdrv
Xdf39 f39 fr39 vreg vss dco_fdrv
Xdf40 f40 fr40 vreg vss dco_fdrv
Xdf41 f41 fr41 vreg vss dco_fdrv
Xdf42 f42 fr42 vreg vss dco_fdrv
Xdf43 f43 fr43 vreg vss dco_fdrv
Xdf44 f44 fr44 vreg vss dco_fdrv
Xdf45 f45 fr45 vreg vss dco_fdrv
Xdf46 f46 fr46 vreg vss dco_fdrv
Xdf47 f47 fr47 vreg vss dco_fdrv
Xdf48 f48 fr48 vreg vss dco_fdrv
Xdf49 f49 fr49 vreg vss dco_fdrv
Xdf50 f50 fr50 vreg vss dco_fdrv
Xdf51 f51 fr51 vreg vss dco_fdrv
Xdf52 f52 fr52 vreg vss dco_fdrv
Xdf53 f53 fr53 vreg vss dco_fdrv
Xdf54 f54 fr54 vreg vss dco_fdrv
Xdf55 f55 fr55 vreg vss dco_fdrv
Xdf56 f56 fr56 vreg vss dco_fdrv
Xdf57 f57 fr57 vreg vss dco_fdrv
Xdf58 f58 fr58 vreg vss dco_fdrv
Xdf59 f59 fr59 vreg vss dco_fdrv
Xdf60 f60 fr60 vreg vss dco_fdrv
Xdf61 f61 fr61 vreg vss dco_fdrv
Xdf62 f62 fr62 vreg vss dco_fdrv
* coarse bit 0: 1 units (ph0/ph1/ph2: 1/0/0)
Xc0_0 ph0 cr0 vss dco_cunit
* coarse bit 1: 2 units (ph0/ph1/ph2: 0/1/1)
Xc1_0 ph1 cr1 vss dco_cunit
Xc1_1 ph2 cr1 vss dco_cunit
* coarse bit 2: 4 units (ph0/ph1/ph2: 2/1/1)
Xc2_0 ph0 cr2 vss dco_cunit
Xc2_1 ph1 cr2 vss dco_cunit
Xc2_2 ph2 cr2 vss dco_cunit
Xc2_3 ph0 cr2 vss dco_cunit
* coarse bit 3: 8 units (ph0/ph1/ph2: 2/3/3)
Xc3_0 ph1 cr3 vss dco_cunit
Xc3_1 ph2 cr3 vss dco_cunit
Xc3_2 ph0 cr3 vss dco_cunit
Xc3_3 ph1 cr3 vss dco_cunit
Xc3_4 ph2 cr3 vss dco_cunit
Xc3_5 ph0 cr3 vss dco_cunit
Xc3_6 ph1 cr3 vss dco_cunit
Xc3_7 ph2 cr3 vss dco_cunit
* coarse bit 4: 16 units (ph0/ph1/ph2: 6/5/5)
Xc4_0 ph0 cr4 vss dco_cunit
Xc4_1 ph1 cr4 vss dco_cunit
Xc4_2 ph2 cr4 vss dco_cunit
Xc4_3 ph0 cr4 vss dco_cunit
Xc4_4 ph1 cr4 vss dco_cunit
Xc4_5 ph2 cr4 vss dco_cunit
Xc4_6 ph0 cr4 vss dco_cunit
Xc4_7 ph1 cr4 vss dco_cunit
Xc4_8 ph2 cr4 vss dco_cunit
Xc4_9 ph0 cr4 vss dco_cunit
Xc4_10 ph1 cr4 vss dco_cunit
Xc4_11 ph2 cr4 vss dco_cunit
Xc4_12 ph0 cr4 vss dco_cunit
Xc4_13 ph1 cr4 vss dco_cunit
Xc4_14 ph2 cr4 vss dco_cunit
Xc4_15 ph0 cr4 vss dco_cunit
* coarse bit 5: 32 units (ph0/ph1/ph2: 10/11/11)
Xc5_0 ph1 cr5 vss dco_cunit
Xc5_1 ph2 cr5 vss dco_cunit
Xc5_2 ph0 cr5 vss dco_cunit
Xc5_3 ph1 cr5 vss dco_cunit
Xc5_4 ph2 cr5 vss dco_cunit
Xc5_5 ph0 cr5 vss dco_cunit
Xc5_6 ph1 cr5 vss dco_cunit
Xc5_7 ph2 cr5 vss dco_cunit
Xc5_8 ph0 cr5 vss dco_cunit
Xc5_9 ph1 cr5 vss dco_cunit
Xc5_10 ph2 cr5 vss dco_cunit
Xc5_11 ph0 cr5 vss dco_cunit
Xc5_12 ph1 cr5 vss dco_cunit
Xc5_13 ph2 cr5 vss dco_cunit
Xc5_14 ph0 cr5 vss dco_cunit
Xc5_15 ph1 cr5 vss dco_cunit
Xc5_16 ph2 cr5 vss dco_cunit
Xc5_17 ph0 cr5 vss dco_cunit
Xc5_18 ph1 cr5 vss dco_cunit
Xc5_19 ph2 cr5 vss dco_cunit
Xc5_20 ph0 cr5 vss dco_cunit
Xc5_21 ph1 cr5 vss dco_cunit
Xc5_22 ph2 cr5 vss dco_cunit
Xc5_23 ph0 cr5 vss dco_cunit
Xc5_24 ph1 cr5 vss dco_cunit
Xc5_25 ph2 cr5 vss dco_cunit
Xc5_26 ph0 cr5 vss dco_cunit
Xc5_27 ph1 cr5 vss dco_cunit
Xc5_28 ph2 cr5 vss dco_cunit
Xc5_29 ph0 cr5 vss dco_cunit
Xc5_30 ph1 cr5 vss dco_cunit
Xc5_31 ph2 cr5 vss dco_cunit
* fine bank: 63 cells, thermometer (ph0's are dco_fcell0, with dco_fload: see the header)
Xfl ph0 vreg vss dco_fload
Xf0 ph0 fr0 vreg vss dco_fcell0
Xf1 ph1 fr1 vreg vss dco_fcell
Xf2 ph2 fr2 vreg vss dco_fcell
Xf3 ph0 fr3 vreg vss dco_fcell0
Xf4 ph1 fr4 vreg vss dco_fcell
Xf5 ph2 fr5 vreg vss dco_fcell
Xf6 ph0 fr6 vreg vss dco_fcell0
Xf7 ph1 fr7 vreg vss dco_fcell
Xf8 ph2 fr8 vreg vss dco_fcell
Xf9 ph0 fr9 vreg vss dco_fcell0
Xf10 ph1 fr10 vreg vss dco_fcell
Xf11 ph2 fr11 vreg vss dco_fcell
Xf12 ph0 fr12 vreg vss dco_fcell0
Xf13 ph1 fr13 vreg vss dco_fcell
Xf14 ph2 fr14 vreg vss dco_fcell
Xf15 ph0 fr15 vreg vss dco_fcell0
Xf16 ph1 fr16 vreg vss dco_fcell
Xf17 ph2 fr17 vreg vss dco_fcell
Xf18 ph0 fr18 vreg vss dco_fcell0
Xf19 ph1 fr19 vreg vss dco_fcell
Xf20 ph2 fr20 vreg vss dco_fcell
Xf21 ph0 fr21 vreg vss dco_fcell0
Xf22 ph1 fr22 vreg vss dco_fcell
Xf23 ph2 fr23 vreg vss dco_fcell
Xf24 ph0 fr24 vreg vss dco_fcell0
Xf25 ph1 fr25 vreg vss dco_fcell
Xf26 ph2 fr26 vreg vss dco_fcell
Xf27 ph0 fr27 vreg vss dco_fcell0
Xf28 ph1 fr28 vreg vss dco_fcell
Xf29 ph2 fr29 vreg vss dco_fcell
Xf30 ph0 fr30 vreg vss dco_fcell0
Xf31 ph1 fr31 vreg vss dco_fcell
Xf32 ph2 fr32 vreg vss dco_fcell
Xf33 ph0 fr33 vreg vss dco_fcell0
Xf34 ph1 fr34 vreg vss dco_fcell
Xf35 ph2 fr35 vreg vss dco_fcell
Xf36 ph0 fr36 vreg vss dco_fcell0
Xf37 ph1 fr37 vreg vss dco_fcell
Xf38 ph2 fr38 vreg vss dco_fcell
Xf39 ph0 fr39 vreg vss dco_fcell0
Xf40 ph1 fr40 vreg vss dco_fcell
Xf41 ph2 fr41 vreg vss dco_fcell
Xf42 ph0 fr42 vreg vss dco_fcell0
Xf43 ph1 fr43 vreg vss dco_fcell
Xf44 ph2 fr44 vreg vss dco_fcell
Xf45 ph0 fr45 vreg vss dco_fcell0
Xf46 ph1 fr46 vreg vss dco_fcell
Xf47 ph2 fr47 vreg vss dco_fcell
Xf48 ph0 fr48 vreg vss dco_fcell0
Xf49 ph1 fr49 vreg vss dco_fcell
Xf50 ph2 fr50 vreg vss dco_fcell
Xf51 ph0 fr51 vreg vss dco_fcell0
Xf52 ph1 fr52 vreg vss dco_fcell
Xf53 ph2 fr53 vreg vss dco_fcell
Xf54 ph0 fr54 vreg vss dco_fcell0
Xf55 ph1 fr55 vreg vss dco_fcell
Xf56 ph2 fr56 vreg vss dco_fcell
Xf57 ph0 fr57 vreg vss dco_fcell0
Xf58 ph1 fr58 vreg vss dco_fcell
Xf59 ph2 fr59 vreg vss dco_fcell
Xf60 ph0 fr60 vreg vss dco_fcell0
Xf61 ph1 fr61 vreg vss dco_fcell
Xf62 ph2 fr62 vreg vss dco_fcell
.ends dco
