* Bench-only behavioural TDC (not product IP; kept out of spice/).
* Same name and ports as spice/tdc.sp. Ideal delay line: tap i is the reference delayed by
* (i+1)*tau; the flops fire on the divided edge delayed by 9*tau, so start and stop rising together
* read 8 ones. q_i = 1 means the reference is high at tap i (the transistor TDC's sense).
.subckt tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tau=7p
Aa_in [start stop] [ds dp] abr
Ad0 ds t0 dly
Ad1 t0 t1 dly
Ad2 t1 t2 dly
Ad3 t2 t3 dly
Ad4 t3 t4 dly
Ad5 t4 t5 dly
Ad6 t5 t6 dly
Ad7 t6 t7 dly
Ad8 t7 t8 dly
Ad9 t8 t9 dly
Ad10 t9 t10 dly
Ad11 t10 t11 dly
Ad12 t11 t12 dly
Ad13 t12 t13 dly
Ad14 t13 t14 dly
Ad15 t14 t15 dly
Ast dp sck stopdly
Af0 t0 sck nul nul dq0 nq0 ff
Af1 t1 sck nul nul dq1 nq1 ff
Af2 t2 sck nul nul dq2 nq2 ff
Af3 t3 sck nul nul dq3 nq3 ff
Af4 t4 sck nul nul dq4 nq4 ff
Af5 t5 sck nul nul dq5 nq5 ff
Af6 t6 sck nul nul dq6 nq6 ff
Af7 t7 sck nul nul dq7 nq7 ff
Af8 t8 sck nul nul dq8 nq8 ff
Af9 t9 sck nul nul dq9 nq9 ff
Af10 t10 sck nul nul dq10 nq10 ff
Af11 t11 sck nul nul dq11 nq11 ff
Af12 t12 sck nul nul dq12 nq12 ff
Af13 t13 sck nul nul dq13 nq13 ff
Af14 t14 sck nul nul dq14 nq14 ff
Af15 t15 sck nul nul dq15 nq15 ff
Anul nul zero
Aout [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] dbr
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model dbr dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
.model dly d_buffer rise_delay={tau} fall_delay={tau}
.model stopdly d_buffer rise_delay={9*tau} fall_delay={9*tau}
.model ff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=20p fall_delay=20p
.model zero d_pulldown
.ends tdc
