* lomvar: the analog top level of Lomvar. It joins the transistor blocks; the logic sits outside
* (in the benches, through ngspice d_cosim). A level: no transistors of its own, so it includes no
* leaves; a bench includes the leaves through signoff's netlist and then this file.
*
*   ref ---+--> TDC start                          TDC q0..q15 --> logic
*          |    TDC stop <-- div <-- DIV <-- ckd --+
*          +--> RETIME (ck = ckd) --> ckr (logic clock)
*   logic --> c0..c5, f0..f62 --> DCO -- ph0 --> OBUF --> clk_out
*
* Each block has a supply pin of its own, so a bench can read each block's power:
* vdco (the regulator with the DCO behind it: ring, banks, drivers, ckd buffer, and the output
* buffer's first stage, which runs on vreg), vtdc, vdiv, vret (RETIME), vbuf (OBUF's later stages).
* vref: the regulator's reference input (a corner parameter). The regulator (spice/ldo.sp) makes
* the DCO's supply vreg from vdco; nothing at vdd reaches the ring (design review M1, M4).
.subckt lomvar ref en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ p0 p1 p2 p3 s hold q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ckr div clk_out
+ vdco vtdc vdiv vret vbuf vref vss
Xldo vdco vref vreg vss ldo
Xdco en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 ph0 ckd vreg vdco vss dco
Xtdc ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vtdc vss tdc
Xdiv ckd p0 p1 p2 p3 s hold div vdiv vss div
Xret ref ckd ckr vret vss retime
Xbuf ph0 clk_out vreg vbuf vss obuf
.ends lomvar
