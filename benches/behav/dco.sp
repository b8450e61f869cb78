* Bench-only behavioural DCO (not product IP; kept out of spice/).
* Same name and ports as spice/dco.sp, so a loop deck can swap it in while the transistor
* DCO is built. Frequency law of the plan (architecture, section 2, DCO range):
*   f = fhi / (1 + (cc + kf*nf) / c0)
* with cc the coarse code, nf the number of fine cells on, kf the fine cell in coarse units.
* Phase is the integral of f (in cycles) on a 1 nF node fed by f * 1e-9 A; the ring node is a
* sharp sine-to-square of that phase.
.subckt dco en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 ph0 ckd vsup vss
+ fhi=8.0e9 c0=11 kf={1.8/63}
Bcc cc vss V = (1*v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)) / v(vsup)
Bnf nf vss V = (v(f0)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)+v(f8)+v(f9)+v(f10)+v(f11)+v(f12)+v(f13)+v(f14)+v(f15)+v(f16)+v(f17)+v(f18)+v(f19)+v(f20)+v(f21)+v(f22)+v(f23)+v(f24)+v(f25)+v(f26)+v(f27)+v(f28)+v(f29)+v(f30)+v(f31)+v(f32)+v(f33)+v(f34)+v(f35)+v(f36)+v(f37)+v(f38)+v(f39)+v(f40)+v(f41)+v(f42)+v(f43)+v(f44)+v(f45)+v(f46)+v(f47)+v(f48)+v(f49)+v(f50)+v(f51)+v(f52)+v(f53)+v(f54)+v(f55)+v(f56)+v(f57)+v(f58)+v(f59)+v(f60)+v(f61)+v(f62)) / v(vsup)
Bf  fq vss V = v(en) / v(vsup) * {fhi} / (1 + (v(cc) + {kf} * v(nf)) / {c0})
Gphi vss phi cur='v(fq) * 1e-9'
Cphi phi vss 1n
Rphi phi vss 1e15
Bph0 ph0 vss V = v(vsup) * 0.5 * (1 + tanh(12 * sin(2 * pi * v(phi))))
Bckd ckd vss V = v(ph0)
.ends dco
