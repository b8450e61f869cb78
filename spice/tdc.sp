* tdc: the time-to-digital converter (a level: it instantiates leaves and ideal parts only).
* start (the 250 MHz reference) runs through an input buffer and a skew delay that splits it into
* two complementary 16-stage inverter lines, A (a0 = start) and B (b0 = not start); their outputs
* a1..a16 and b1..b16 are the taps. stop (the divided clock) runs through the same input buffer,
* 8 replica stages and a clock buffer to the clk of 16 sense-amplifier flops, so start and stop
* rising together read 8 ones (the skew delay cancels the clock buffer and the flops' aperture).
* Flop i compares a(i+1) with b(i+1), swapped where a(i+1) is inverted, so q(i) = 1 means the
* reference is high at tap i when stop fires: a later stop gives more ones (e = ones - 8 > 0,
* design review R1). Each flop sees a true differential crossing at mid-rail, rising on inp and
* falling on inn, the same at every tap, so odd and even steps match. Before start rises every q
* reads 0; after the falling edge enters the lines q0 reads 0 (decode R2).
* Ports: start stop q0..q15 vdd vss.
.subckt tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
* start: input buffer (as on stop), then the skew and the split into a0 / b0
Xsb start s0 vdd vss tdc_sbuf
Xsk s0 a0 b0 vdd vss tdc_skew
* the lines: stage k drives tap a(k) / b(k); stage 17 is a dummy that loads a16 / b16 as the others
Xa1 a0 a1 vdd vss tdc_dly
Xb1 b0 b1 vdd vss tdc_dly
Xa2 a1 a2 vdd vss tdc_dly
Xb2 b1 b2 vdd vss tdc_dly
Xa3 a2 a3 vdd vss tdc_dly
Xb3 b2 b3 vdd vss tdc_dly
Xa4 a3 a4 vdd vss tdc_dly
Xb4 b3 b4 vdd vss tdc_dly
Xa5 a4 a5 vdd vss tdc_dly
Xb5 b4 b5 vdd vss tdc_dly
Xa6 a5 a6 vdd vss tdc_dly
Xb6 b5 b6 vdd vss tdc_dly
Xa7 a6 a7 vdd vss tdc_dly
Xb7 b6 b7 vdd vss tdc_dly
Xa8 a7 a8 vdd vss tdc_dly
Xb8 b7 b8 vdd vss tdc_dly
Xa9 a8 a9 vdd vss tdc_dly
Xb9 b8 b9 vdd vss tdc_dly
Xa10 a9 a10 vdd vss tdc_dly
Xb10 b9 b10 vdd vss tdc_dly
Xa11 a10 a11 vdd vss tdc_dly
Xb11 b10 b11 vdd vss tdc_dly
Xa12 a11 a12 vdd vss tdc_dly
Xb12 b11 b12 vdd vss tdc_dly
Xa13 a12 a13 vdd vss tdc_dly
Xb13 b12 b13 vdd vss tdc_dly
Xa14 a13 a14 vdd vss tdc_dly
Xb14 b13 b14 vdd vss tdc_dly
Xa15 a14 a15 vdd vss tdc_dly
Xb15 b14 b15 vdd vss tdc_dly
Xa16 a15 a16 vdd vss tdc_dly
Xb16 b15 b16 vdd vss tdc_dly
Xa17 a16 a17 vdd vss tdc_dly
Xb17 b16 b17 vdd vss tdc_dly
* the flops: a(i+1) against b(i+1); a(odd) is inverted, so there b takes inp
Xf0 ck b1 a1 q0 vdd vss tdc_saff
Xf1 ck a2 b2 q1 vdd vss tdc_saff
Xf2 ck b3 a3 q2 vdd vss tdc_saff
Xf3 ck a4 b4 q3 vdd vss tdc_saff
Xf4 ck b5 a5 q4 vdd vss tdc_saff
Xf5 ck a6 b6 q5 vdd vss tdc_saff
Xf6 ck b7 a7 q6 vdd vss tdc_saff
Xf7 ck a8 b8 q7 vdd vss tdc_saff
Xf8 ck b9 a9 q8 vdd vss tdc_saff
Xf9 ck a10 b10 q9 vdd vss tdc_saff
Xf10 ck b11 a11 q10 vdd vss tdc_saff
Xf11 ck a12 b12 q11 vdd vss tdc_saff
Xf12 ck b13 a13 q12 vdd vss tdc_saff
Xf13 ck a14 b14 q13 vdd vss tdc_saff
Xf14 ck b15 a15 q14 vdd vss tdc_saff
Xf15 ck a16 b16 q15 vdd vss tdc_saff
* stop: input buffer, 8 replica stages loaded as taps are (one flop input each: a dummy flop per
* two nodes, clock off), then the clock buffer. r8 carries the buffer's 3-fin input in place of a
* flop; r0 carries a flop input so it loads its buffer as s0's stacked skew stage loads the other
Xrin stop r0 vdd vss tdc_sbuf
Xr1 r0 r1 vdd vss tdc_dly
Xr2 r1 r2 vdd vss tdc_dly
Xr3 r2 r3 vdd vss tdc_dly
Xr4 r3 r4 vdd vss tdc_dly
Xr5 r4 r5 vdd vss tdc_dly
Xr6 r5 r6 vdd vss tdc_dly
Xr7 r6 r7 vdd vss tdc_dly
Xr8 r7 r8 vdd vss tdc_dly
Xfr0 vss r1 r2 qr0 vdd vss tdc_saff
Xfr1 vss r3 r4 qr1 vdd vss tdc_saff
Xfr2 vss r5 r6 qr2 vdd vss tdc_saff
Xfr3 vss r7 r0 qr3 vdd vss tdc_saff
Xcb r8 ck vdd vss tdc_cbuf
.ends tdc
