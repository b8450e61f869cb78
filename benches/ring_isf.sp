* ring_isf: impulse sensitivity function (ISF) of the DCO ring at node ph0, by charge kicks.
* benches/ring_noise.py writes the small include files in the run folder and runs this deck
* there:
*   corner.inc  the corner header ($SIGNOFF_HEADER: models, .temp, vdd, vref, cscale, cwire, ...)
*   cells.inc   the leaves ($SIGNOFF_NETLIST: dco_* leaves with dco_drv, and obuf)
*   level.inc   the DCO level (spice/dco.sp)
*   code.inc    the 69 code-bit sources c0..c5, f0..f62 at the code under test
*   isf.inc     .param/.csparam tstep, tstop; Ikick: the kicks, one PWL of short charge pulses
*               into ph0, several cycles apart so each kick's phase shift settles before the next
* The ring runs from the stopped state (en low: ph0 high, ph1 low, ph2 high) as in the DCO bench.
* trap at a fixed step of 1/208 of the expected period (>= 200 steps a cycle for jitter).
* Supplies: the ring runs from vreg, an ideal source at the header's vref (the regulator's output,
* noiseless here), the DCO's second stages and the logic level of en and the code bits from vdd;
* each its own source, so the DCO's current on each reads apart (iavg_isf: vreg's, iavg_vdd:
* vdd's).
.include corner.inc
.include cells.inc
.include level.inc
.include isf.inc
.param mm=0
Vreg vreg 0 {vref}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 20p 0 {20p+10*tstep} {vdd})
.include code.inc
Xdco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vdd 0 dco
* ph0's real load: the output buffer driving the 20 fF clock load (stage 1 on vreg, the rest on
* vdd, from sources of its own, so the DCO's currents are its own); ckd drives about 2 fF of
* TSPC clock inputs
Vrego vrego 0 {vref}
Vddo vddo 0 {vdd}
Xob ph0 clk vrego vddo 0 obuf
Cclk clk 0 20f
Cckd ckd 0 2f
.ic v(ph0)={vref} v(xdco.ph1)=0 v(xdco.ph2)={vref}
* sparse: the Sparse 1.3 matrix solver, not KLU (ngspice's default): the same waveforms to the
* last digit written, in 75-85 % of the time (a TDC read and a DCO point, tt, 2026-12-22)
.options sparse method=trap rshunt=1e12
.control
tran $&tstep $&tstop 0 $&tstep uic
meas tran iavg avg i(vreg) from=$&tmeas0 to=$&tstop
meas tran iavgd avg i(vdd) from=$&tmeas0 to=$&tstop
echo "iavg_isf = $&iavg"
echo "iavg_vdd = $&iavgd"
wrdata isf_wave.txt v(ph0) v(xdco.ph1) v(xdco.ph2)
echo "isf_done"
.endc
.end
