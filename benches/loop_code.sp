* dco_code: a fixed DCO code as ideal sources, for the benches (no transistors): coarse bits
* c0..c5 of `coarse` (c0 the least significant) and the fine thermometer f0..f62 (f_i high when
* fine > i), each at `vh` or 0 V: the logic's level, vdd (the DCO's drivers, spice/dco_drv.sp, take
* them to vreg as the logic's own outputs). Used by the loop bench's open-loop DCO copy (the
* numerical floor of its jitter figures) and by the DCO deck that measures the preset codes.
.subckt dco_code c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ vss params: coarse=32 fine=32 vh=0.7
Vc0 c0 vss {vh*(floor(coarse/1)-2*floor(coarse/2))}
Vc1 c1 vss {vh*(floor(coarse/2)-2*floor(coarse/4))}
Vc2 c2 vss {vh*(floor(coarse/4)-2*floor(coarse/8))}
Vc3 c3 vss {vh*(floor(coarse/8)-2*floor(coarse/16))}
Vc4 c4 vss {vh*(floor(coarse/16)-2*floor(coarse/32))}
Vc5 c5 vss {vh*(floor(coarse/32)-2*floor(coarse/64))}
Vf0 f0 vss {fine > 0 ? vh : 0}
Vf1 f1 vss {fine > 1 ? vh : 0}
Vf2 f2 vss {fine > 2 ? vh : 0}
Vf3 f3 vss {fine > 3 ? vh : 0}
Vf4 f4 vss {fine > 4 ? vh : 0}
Vf5 f5 vss {fine > 5 ? vh : 0}
Vf6 f6 vss {fine > 6 ? vh : 0}
Vf7 f7 vss {fine > 7 ? vh : 0}
Vf8 f8 vss {fine > 8 ? vh : 0}
Vf9 f9 vss {fine > 9 ? vh : 0}
Vf10 f10 vss {fine > 10 ? vh : 0}
Vf11 f11 vss {fine > 11 ? vh : 0}
Vf12 f12 vss {fine > 12 ? vh : 0}
Vf13 f13 vss {fine > 13 ? vh : 0}
Vf14 f14 vss {fine > 14 ? vh : 0}
Vf15 f15 vss {fine > 15 ? vh : 0}
Vf16 f16 vss {fine > 16 ? vh : 0}
Vf17 f17 vss {fine > 17 ? vh : 0}
Vf18 f18 vss {fine > 18 ? vh : 0}
Vf19 f19 vss {fine > 19 ? vh : 0}
Vf20 f20 vss {fine > 20 ? vh : 0}
Vf21 f21 vss {fine > 21 ? vh : 0}
Vf22 f22 vss {fine > 22 ? vh : 0}
Vf23 f23 vss {fine > 23 ? vh : 0}
Vf24 f24 vss {fine > 24 ? vh : 0}
Vf25 f25 vss {fine > 25 ? vh : 0}
Vf26 f26 vss {fine > 26 ? vh : 0}
Vf27 f27 vss {fine > 27 ? vh : 0}
Vf28 f28 vss {fine > 28 ? vh : 0}
Vf29 f29 vss {fine > 29 ? vh : 0}
Vf30 f30 vss {fine > 30 ? vh : 0}
Vf31 f31 vss {fine > 31 ? vh : 0}
Vf32 f32 vss {fine > 32 ? vh : 0}
Vf33 f33 vss {fine > 33 ? vh : 0}
Vf34 f34 vss {fine > 34 ? vh : 0}
Vf35 f35 vss {fine > 35 ? vh : 0}
Vf36 f36 vss {fine > 36 ? vh : 0}
Vf37 f37 vss {fine > 37 ? vh : 0}
Vf38 f38 vss {fine > 38 ? vh : 0}
Vf39 f39 vss {fine > 39 ? vh : 0}
Vf40 f40 vss {fine > 40 ? vh : 0}
Vf41 f41 vss {fine > 41 ? vh : 0}
Vf42 f42 vss {fine > 42 ? vh : 0}
Vf43 f43 vss {fine > 43 ? vh : 0}
Vf44 f44 vss {fine > 44 ? vh : 0}
Vf45 f45 vss {fine > 45 ? vh : 0}
Vf46 f46 vss {fine > 46 ? vh : 0}
Vf47 f47 vss {fine > 47 ? vh : 0}
Vf48 f48 vss {fine > 48 ? vh : 0}
Vf49 f49 vss {fine > 49 ? vh : 0}
Vf50 f50 vss {fine > 50 ? vh : 0}
Vf51 f51 vss {fine > 51 ? vh : 0}
Vf52 f52 vss {fine > 52 ? vh : 0}
Vf53 f53 vss {fine > 53 ? vh : 0}
Vf54 f54 vss {fine > 54 ? vh : 0}
Vf55 f55 vss {fine > 55 ? vh : 0}
Vf56 f56 vss {fine > 56 ? vh : 0}
Vf57 f57 vss {fine > 57 ? vh : 0}
Vf58 f58 vss {fine > 58 ? vh : 0}
Vf59 f59 vss {fine > 59 ? vh : 0}
Vf60 f60 vss {fine > 60 ? vh : 0}
Vf61 f61 vss {fine > 61 ? vh : 0}
Vf62 f62 vss {fine > 62 ? vh : 0}
.ends dco_code
