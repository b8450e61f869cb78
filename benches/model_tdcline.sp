* model_tdcline: the TDC's stage delay from its delay lines alone, at the corner and at the drift
* conditions (the ramp's end temperature, vdd 0.665 and 0.735 V), so the model can scale the
* corner's measured transfer (model_tdc.sp) by tau(drift) / tau(corner) (design review M3)
* (bench `model`, benches/model.py, which writes model_tdcline.inc: cd RUN && ngspice -b
* model_tdcline.sp).
*
* One start pulse runs through the lines (stop held low, so the flops stay in precharge). Each
* flop compares tap a(k) with tap b(k), so the stage delay is read where those cross:
* tau = (crossing at tap 16 - crossing at tap 1) / 15, for start's rising edge and its falling
* edge. The transfer's own tau (model_tdc.sp) adds the flops' apertures; the two agree at the
* corner within a few percent (the script prints both).
*
* model_tdcline.inc holds: the header (the corner's, or one with .temp or vdd moved), the leaf
* netlist and the level spice/tdc.sp.
.include model_tdcline.inc
.param mm=0
Vdd vdd 0 {vdd}
* start rises at 600 ps and falls at 1200 ps: the lines first settle from the uic start (at ss with
* doubled wires, about 15 ps a stage, tap 16 still moved at 300 ps), and the rising edge leaves tap
* 16 before the falling one enters (docs/failures.md, 62)
Vstart start 0 pwl(0 0 600.37p 0 612.87p {vdd} 1200.37p {vdd} 1212.87p 0)
Vstop stop 0 0
Xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc
Cq0 q0 0 {0.1f*cscale + cwire*cscale}
Cq1 q1 0 {0.1f*cscale + cwire*cscale}
Cq2 q2 0 {0.1f*cscale + cwire*cscale}
Cq3 q3 0 {0.1f*cscale + cwire*cscale}
Cq4 q4 0 {0.1f*cscale + cwire*cscale}
Cq5 q5 0 {0.1f*cscale + cwire*cscale}
Cq6 q6 0 {0.1f*cscale + cwire*cscale}
Cq7 q7 0 {0.1f*cscale + cwire*cscale}
Cq8 q8 0 {0.1f*cscale + cwire*cscale}
Cq9 q9 0 {0.1f*cscale + cwire*cscale}
Cq10 q10 0 {0.1f*cscale + cwire*cscale}
Cq11 q11 0 {0.1f*cscale + cwire*cscale}
Cq12 q12 0 {0.1f*cscale + cwire*cscale}
Cq13 q13 0 {0.1f*cscale + cwire*cscale}
Cq14 q14 0 {0.1f*cscale + cwire*cscale}
Cq15 q15 0 {0.1f*cscale + cwire*cscale}
* as model_tdc.sp: gear, reltol 1e-4, at most 2 ps, uic
* sparse: the Sparse 1.3 matrix solver, not KLU (ngspice's default): the same waveforms to the
* last digit written, in 75-85 % of the time (a TDC read and a DCO point, tt, 2026-12-22)
.options sparse rshunt=1e12 reltol=1e-4 method=gear
.control
tran 1p 1.85n 0 2p uic
meas tran ra1 when v(xtdc.a1)=v(xtdc.b1) cross=1 td=600p
meas tran ra16 when v(xtdc.a16)=v(xtdc.b16) cross=1 td=600p
meas tran fa1 when v(xtdc.a1)=v(xtdc.b1) cross=1 td=1200p
meas tran fa16 when v(xtdc.a16)=v(xtdc.b16) cross=1 td=1200p
let taurise = (ra16 - ra1)/15*1e12
let taufall = (fa16 - fa1)/15*1e12
echo "tau_rise_ps = $&taurise"
echo "tau_fall_ps = $&taufall"
quit
.endc
.end
