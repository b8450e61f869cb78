* Bench-only behavioural retiming flop (not product IP; kept out of spice/).
* Same name and ports as spice/retime.sp: the inverted reference sampled by two ck-clocked flops.
.subckt retime ref ck ckr vdd vss
Ain [ref ck] [dref dck] abr
Ainv dref drefb inv
Af1 drefb dck nul nul r1 r1b ff
Af2 r1 dck nul nul r2 r2b ff
Anul nul zero
Aout [r2] [ckr] dbr
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model dbr dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
.model inv d_inverter rise_delay=1e-12 fall_delay=1e-12
.model ff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=15p fall_delay=15p
.model zero d_pulldown
.ends retime
