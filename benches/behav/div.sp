* Bench-only behavioural divider (not product IP; kept out of spice/).
* Same name and ports as spice/div.sp, but a fixed ratio (XSPICE d_fdiv cannot take P and S):
* it divides by the ratio given as a parameter and ignores p, s and hold.
.subckt div ck p0 p1 p2 p3 s hold div vdd vss n=20
Ain [ck] [dck] abr
Adiv dck ddiv fdiv
Aout [ddiv] [div] dbr
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model dbr dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
.model fdiv d_fdiv div_factor={n} high_cycles={n/2} i_count=0 rise_delay=30p fall_delay=30p
.ends div
