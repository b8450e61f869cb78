* dco: Lomvar's digitally controlled oscillator (a level: leaves and ideal parts only).
* Ports: en c0 c1 c2 c3 c4 c5 f0 ... f62 ph0 ckd vdd vss
*   en low stops the ring (ph0 high); c5..c0 the binary coarse code; f0..f62 the thermometer
*   fine code. A higher code adds load and lowers the frequency (design review R1).
*   ph0: the ring node that feeds the output buffer (outside, its only load is the buffer's
*   first stage, an inverter of an RVT pmos and an SLVT nmos, 2/2 fins (spice/obuf.sp)); ckd: a buffered copy for the divider and retiming flop.
* Ring: three dco_stage (NAND stages; en on stage 0, vdd on the others): ph2 -> ph0 -> ph1 -> ph2.
* Equal loads on the three nodes: ph0 carries the ckd buffer here and the output buffer's first
* stage outside; ph1 and ph2 each carry a dco_dummy (that inverter) and a dummy dco_cbuf.
* Coarse bank: bit k is 2^k dco_cunit cells, each with its own switch and net (R5). Units are
* dealt to ph0, ph1, ph2 in turn over the whole bank (unit u of the bank goes to node u mod 3),
* so each node holds 21 units and each bit is spread within one unit of even.
* Fine bank: cell i goes to node i mod 3, so each node holds 21 cells and consecutive codes
* step different nodes by the same amount.
* Sizes and reasons: the leaves and docs/dco.md (tools/dco_size on benches/tables).
.subckt dco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vdd vss
* ring
Xs0 ph2 en ph0 vdd vss dco_stage
Xs1 ph0 vdd ph1 vdd vss dco_stage
Xs2 ph1 vdd ph2 vdd vss dco_stage
* ckd buffer on ph0; equal dummies on ph1 and ph2 (output-buffer stand-in and cbuf input)
Xckd ph0 ckd vdd vss dco_cbuf
Xd1 ph1 vdd vss dco_dummy
Xb1 ph1 nd1 vdd vss dco_cbuf
Xd2 ph2 vdd vss dco_dummy
Xb2 ph2 nd2 vdd vss dco_cbuf
* the dummy buffers drive what ckd drives outside, about 2 fF of TSPC clock inputs, so their
* inputs load ph1 and ph2 as Xckd loads ph0 (an unloaded 6/6 output also stalls ngspice)
Cnd1 nd1 vss {2f*cscale}
Cnd2 nd2 vss {2f*cscale}
* coarse bit 0: 1 units (ph0/ph1/ph2: 1/0/0)
Xc0_0 ph0 c0 vss dco_cunit
* coarse bit 1: 2 units (ph0/ph1/ph2: 0/1/1)
Xc1_0 ph1 c1 vss dco_cunit
Xc1_1 ph2 c1 vss dco_cunit
* coarse bit 2: 4 units (ph0/ph1/ph2: 2/1/1)
Xc2_0 ph0 c2 vss dco_cunit
Xc2_1 ph1 c2 vss dco_cunit
Xc2_2 ph2 c2 vss dco_cunit
Xc2_3 ph0 c2 vss dco_cunit
* coarse bit 3: 8 units (ph0/ph1/ph2: 2/3/3)
Xc3_0 ph1 c3 vss dco_cunit
Xc3_1 ph2 c3 vss dco_cunit
Xc3_2 ph0 c3 vss dco_cunit
Xc3_3 ph1 c3 vss dco_cunit
Xc3_4 ph2 c3 vss dco_cunit
Xc3_5 ph0 c3 vss dco_cunit
Xc3_6 ph1 c3 vss dco_cunit
Xc3_7 ph2 c3 vss dco_cunit
* coarse bit 4: 16 units (ph0/ph1/ph2: 6/5/5)
Xc4_0 ph0 c4 vss dco_cunit
Xc4_1 ph1 c4 vss dco_cunit
Xc4_2 ph2 c4 vss dco_cunit
Xc4_3 ph0 c4 vss dco_cunit
Xc4_4 ph1 c4 vss dco_cunit
Xc4_5 ph2 c4 vss dco_cunit
Xc4_6 ph0 c4 vss dco_cunit
Xc4_7 ph1 c4 vss dco_cunit
Xc4_8 ph2 c4 vss dco_cunit
Xc4_9 ph0 c4 vss dco_cunit
Xc4_10 ph1 c4 vss dco_cunit
Xc4_11 ph2 c4 vss dco_cunit
Xc4_12 ph0 c4 vss dco_cunit
Xc4_13 ph1 c4 vss dco_cunit
Xc4_14 ph2 c4 vss dco_cunit
Xc4_15 ph0 c4 vss dco_cunit
* coarse bit 5: 32 units (ph0/ph1/ph2: 10/11/11)
Xc5_0 ph1 c5 vss dco_cunit
Xc5_1 ph2 c5 vss dco_cunit
Xc5_2 ph0 c5 vss dco_cunit
Xc5_3 ph1 c5 vss dco_cunit
Xc5_4 ph2 c5 vss dco_cunit
Xc5_5 ph0 c5 vss dco_cunit
Xc5_6 ph1 c5 vss dco_cunit
Xc5_7 ph2 c5 vss dco_cunit
Xc5_8 ph0 c5 vss dco_cunit
Xc5_9 ph1 c5 vss dco_cunit
Xc5_10 ph2 c5 vss dco_cunit
Xc5_11 ph0 c5 vss dco_cunit
Xc5_12 ph1 c5 vss dco_cunit
Xc5_13 ph2 c5 vss dco_cunit
Xc5_14 ph0 c5 vss dco_cunit
Xc5_15 ph1 c5 vss dco_cunit
Xc5_16 ph2 c5 vss dco_cunit
Xc5_17 ph0 c5 vss dco_cunit
Xc5_18 ph1 c5 vss dco_cunit
Xc5_19 ph2 c5 vss dco_cunit
Xc5_20 ph0 c5 vss dco_cunit
Xc5_21 ph1 c5 vss dco_cunit
Xc5_22 ph2 c5 vss dco_cunit
Xc5_23 ph0 c5 vss dco_cunit
Xc5_24 ph1 c5 vss dco_cunit
Xc5_25 ph2 c5 vss dco_cunit
Xc5_26 ph0 c5 vss dco_cunit
Xc5_27 ph1 c5 vss dco_cunit
Xc5_28 ph2 c5 vss dco_cunit
Xc5_29 ph0 c5 vss dco_cunit
Xc5_30 ph1 c5 vss dco_cunit
Xc5_31 ph2 c5 vss dco_cunit
* fine bank: 63 cells, thermometer
Xf0 ph0 f0 vdd vss dco_fcell
Xf1 ph1 f1 vdd vss dco_fcell
Xf2 ph2 f2 vdd vss dco_fcell
Xf3 ph0 f3 vdd vss dco_fcell
Xf4 ph1 f4 vdd vss dco_fcell
Xf5 ph2 f5 vdd vss dco_fcell
Xf6 ph0 f6 vdd vss dco_fcell
Xf7 ph1 f7 vdd vss dco_fcell
Xf8 ph2 f8 vdd vss dco_fcell
Xf9 ph0 f9 vdd vss dco_fcell
Xf10 ph1 f10 vdd vss dco_fcell
Xf11 ph2 f11 vdd vss dco_fcell
Xf12 ph0 f12 vdd vss dco_fcell
Xf13 ph1 f13 vdd vss dco_fcell
Xf14 ph2 f14 vdd vss dco_fcell
Xf15 ph0 f15 vdd vss dco_fcell
Xf16 ph1 f16 vdd vss dco_fcell
Xf17 ph2 f17 vdd vss dco_fcell
Xf18 ph0 f18 vdd vss dco_fcell
Xf19 ph1 f19 vdd vss dco_fcell
Xf20 ph2 f20 vdd vss dco_fcell
Xf21 ph0 f21 vdd vss dco_fcell
Xf22 ph1 f22 vdd vss dco_fcell
Xf23 ph2 f23 vdd vss dco_fcell
Xf24 ph0 f24 vdd vss dco_fcell
Xf25 ph1 f25 vdd vss dco_fcell
Xf26 ph2 f26 vdd vss dco_fcell
Xf27 ph0 f27 vdd vss dco_fcell
Xf28 ph1 f28 vdd vss dco_fcell
Xf29 ph2 f29 vdd vss dco_fcell
Xf30 ph0 f30 vdd vss dco_fcell
Xf31 ph1 f31 vdd vss dco_fcell
Xf32 ph2 f32 vdd vss dco_fcell
Xf33 ph0 f33 vdd vss dco_fcell
Xf34 ph1 f34 vdd vss dco_fcell
Xf35 ph2 f35 vdd vss dco_fcell
Xf36 ph0 f36 vdd vss dco_fcell
Xf37 ph1 f37 vdd vss dco_fcell
Xf38 ph2 f38 vdd vss dco_fcell
Xf39 ph0 f39 vdd vss dco_fcell
Xf40 ph1 f40 vdd vss dco_fcell
Xf41 ph2 f41 vdd vss dco_fcell
Xf42 ph0 f42 vdd vss dco_fcell
Xf43 ph1 f43 vdd vss dco_fcell
Xf44 ph2 f44 vdd vss dco_fcell
Xf45 ph0 f45 vdd vss dco_fcell
Xf46 ph1 f46 vdd vss dco_fcell
Xf47 ph2 f47 vdd vss dco_fcell
Xf48 ph0 f48 vdd vss dco_fcell
Xf49 ph1 f49 vdd vss dco_fcell
Xf50 ph2 f50 vdd vss dco_fcell
Xf51 ph0 f51 vdd vss dco_fcell
Xf52 ph1 f52 vdd vss dco_fcell
Xf53 ph2 f53 vdd vss dco_fcell
Xf54 ph0 f54 vdd vss dco_fcell
Xf55 ph1 f55 vdd vss dco_fcell
Xf56 ph2 f56 vdd vss dco_fcell
Xf57 ph0 f57 vdd vss dco_fcell
Xf58 ph1 f58 vdd vss dco_fcell
Xf59 ph2 f59 vdd vss dco_fcell
Xf60 ph0 f60 vdd vss dco_fcell
Xf61 ph1 f61 vdd vss dco_fcell
Xf62 ph2 f62 vdd vss dco_fcell
.ends dco
