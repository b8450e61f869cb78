* Lomvar logic: d_cosim smoke deck (proves the Verilated library loads, takes inputs and drives
* outputs). Run by rtl/cosim/smoke.sh in build/rtl/cosim after rtl/cosim/build.sh.
*
* Stimulus: ref 250 MHz rising at 1 ns + k*4 ns; ckr rising 2.1 ns after ref (the reference's
* falling edge retimed); div_clk rising 0.2 ns after ref (in phase: every sample fresh);
* rst_n low until 10 ns. tdc_q = 0x00FF (e = 0) and the register writes come from the d_source
* file smoke_regs.vec: COARSE <- 42, FINE <- 40, KP, KI and OFFSET (row 20, the contract's map:
* a start is taken only from a row whose five fields were written), CTRL <- run (taken at
* 43.1 ns), then STATUS on the read bus.
* Expected: div_hold high before 43.1 ns, low after; locked high after 16 fresh samples
* (~107 ns); fine_th[39] = 1, fine_th[40] = 0 (code 40); coarse[1] = 1, coarse[0] = 0 (42).
* XSPICE bridges and d_cosim default to 1 ns delays: all are set to 1 ps here.

.param vdd=0.7

* ---- analog drive ----
Vref  ref_a  0 PULSE(0 {vdd} 1.0n 20p 20p 1.98n 4n)
Vckr  ckr_a  0 PULSE(0 {vdd} 3.1n 20p 20p 1.98n 4n)
Vdiv  div_a  0 PULSE(0 {vdd} 1.2n 20p 20p 1.98n 4n)
Vrst  rstn_a 0 PWL(0 0 10n 0 10.02n {vdd})

* ---- analog to digital: thresholds at 0.45 and 0.55 vdd, 1 ps ----
Aadc [ckr_a div_a ref_a rstn_a] [ckr_d div_d ref_d rstn_d] adc1
.model adc1 adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)

* ---- register writes and tdc_q from the vector file ----
Asrc [we a3 a2 a1 a0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 q15 q14 q13 q12 q11 q10
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ regsrc
.model regsrc d_source(input_file="../../../tests/cases/cosim_smoke_regs.vec")

* ---- the logic: node k of each list is vin[k] / vout[k] (rtl/README.md) ----
Acore [ckr_d div_d ref_d rstn_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 we a0 a1 a2
+ a3 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6
+ f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53
+ f54 f55 f56 f57 f58 f59 f60 f61 f62 p0 p1 p2 p3 s hold lck flt]
+ lomvar
.model lomvar d_cosim(simulation="./lomvar_cosim_vlng.so" delay=1e-12)

* ---- digital to analog for the outputs read back ----
Adac [hold lck f39 f40 c1 c0 r0] [hold_a lck_a f39_a f40_a c1_a c0_a r0_a] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-12 t_fall=1e-12)
Rl1 hold_a 0 1meg
Rl2 lck_a  0 1meg
Rl3 f39_a  0 1meg
Rl4 f40_a  0 1meg
Rl5 c1_a   0 1meg
Rl6 c0_a   0 1meg
Rl7 r0_a   0 1meg

.tran 10p 150n
.meas tran hold_pre   find v(hold_a) at=25n
.meas tran hold_post  find v(hold_a) at=52n
.meas tran lck_early  find v(lck_a)  at=60n
.meas tran lck_late   find v(lck_a)  at=140n
.meas tran st_locked  find v(r0_a)   at=140n
.meas tran fine39     find v(f39_a)  at=140n
.meas tran fine40     find v(f40_a)  at=140n
.meas tran coarse1    find v(c1_a)   at=140n
.meas tran coarse0    find v(c0_a)   at=140n
.meas tran t_lock     when v(lck_a)=0.35 rise=1
.end
