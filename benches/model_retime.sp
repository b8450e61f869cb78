* model_retime: RETIME's timing, for the loop model (bench `model`, benches/model.py, which writes
* model_retime.inc and reads retime.txt: cd RUN && ngspice -b model_retime.sp).
*
* An ideal clock stands for ckd (5 GHz unless the parameter file says otherwise; PULSE rail to
* rail, 10 ps edges). The reference is slowed to a half period of 4 ck periods plus dph, so each of
* its edges lands dph later on the ck grid than the one before: over nhalf half periods both its
* falling edges (which raise ckr) and its rising edges (which drop ckr) sweep the whole ck period
* in steps of 2 dph. ckr settles within a half period (two ck periods plus clock-to-output plus
* the wait for the first edge), so each edge is read alone. The script takes the reference and ckr
* crossings (mid-rail) from retime.txt and fits, for each edge kind, ckr = the first ck edge at
* or after (reference edge + aperture), plus cycles ck periods, plus delay.
*
* model_retime.inc holds: the corner's header and leaf netlist (retime is a leaf) and
* .param fck dph nhalf.
.include model_retime.inc
* sparse: the Sparse 1.3 matrix solver, not KLU (ngspice's default): the same waveforms to the
* last digit written, in 75-85 % of the time (a TDC read and a DCO point, tt, 2026-12-22)
.options sparse
.param mm=0
.param per={1/fck}
.param thalf={4/fck + dph}
Vdd vdd 0 pwl(0 0 100p {vdd})
* ck's first rising edge starts at 0.4 ns; the reference falls first, at 1 ns + 0.37 ps
Vck ck 0 pulse(0 {vdd} 0.4n 10p 10p {per/2-10p} {per})
Vref ref 0 pulse({vdd} 0 {1n+0.37p} 10p 10p {thalf-10p} {2*thalf})
Xret ref ck ckr vdd 0 retime
* ckr drives the logic's clock tree input: about 2 fF
Cl ckr 0 {2f*cscale}
.csparam tend={1n + nhalf*thalf + 0.2n}
.control
tran 1p $&tend 0 2p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata retime.txt v(ref) v(ckr)
quit
.endc
.end
