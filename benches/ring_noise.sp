* ring_noise: the noise current into ring node ph0 at bias points over one cycle (cyclostationary
* sources for the ISF estimate), and ph0's small-signal capacitance there (q_max).
* benches/ring_noise.py writes in the run folder:
*   corner.inc, cells.inc, code.inc as for ring_isf.sp
*   level_ports.inc  the DCO level (spice/dco.sp) with ph1 and ph2 brought out as ports, so the
*                    three ring nodes can be held at a bias point of the running cycle
*   points.inc       the control lines: for each bias point, alter vh0..vh2 to the node voltages
*                    the transient had there, .noise and .ac, and write the noise plot
* Each ring node is held by an ideal source, so the noise current through vh0 is the sum of the
* drain (thermal and flicker) and gate noise currents of every device on ph0: the driving stage,
* the bank switches, the fine cells with their code drivers, the next stage's and the buffers'
* inputs. hs turns it into a voltage (1 V/A). The ring's supply is vreg, an ideal (noiseless)
* source at the header's vref: the regulator's own noise is not in this figure.
* Default solver (KLU breaks .noise). rshunt 1 Gohm on every node: the operating points with the
* nets behind open coarse switches floating took gmin and source stepping and a transient op at
* 1 Tohm (7.5 s a point); at 1 Gohm they converge at once (0.7 nA at most, and 4kT/R = 1.7e-29
* A^2/Hz against the devices' 5e-24).
.include corner.inc
.include cells.inc
.include level_ports.inc
.param mm=0
Vreg vreg 0 {vref}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
.include code.inc
Xdco en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ ph0 ckd vreg vdd 0 ph1 ph2 dco
* ph0's load outside the DCO: the output buffer's first stage, as the cell dco_dummy (the same
* devices, with the second stage's gate load; spice/dco_dummy.sp), the only buffer devices on ph0.
* The whole buffer here failed the operating point wherever ph0 was held near its skewed first
* stage's threshold (0.25 V at tt: the four-stage chain at full gain; docs/failures.md, 62).
Vrego vrego 0 {vref}
Xob ph0 vrego 0 dco_dummy
Cckd ckd 0 2f
* the held ring nodes (values set by points.inc); ac 1 on vh0 for the capacitance and as the
* noise analysis' input source
Vh0 ph0 0 dc 0 ac 1
Vh1 ph1 0 dc 0
Vh2 ph2 0 dc 0
Hs sense 0 Vh0 1
* sparse: the Sparse 1.3 matrix solver, not KLU (ngspice's default): the same waveforms to the
* last digit written, in 75-85 % of the time (a TDC read and a DCO point, tt, 2026-12-22)
.options sparse rshunt=1e9
.control
set filetype=ascii
.include points.inc
echo "noise_done"
.endc
.end
