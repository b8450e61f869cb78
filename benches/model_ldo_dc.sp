* model_ldo_dc: the DCO's regulator (spice/ldo.sp) at DC and its output noise, for the loop model
* (bench `model`, benches/model.py; benches/model_meas.py writes model_ldo.inc and runs this deck:
*  cd RUN && ngspice -b model_ldo_dc.sp).
*
* The regulator between vdd (its input, the chip's supply) and vreg, vref from an ideal source at
* the header's vref, loaded as the DCO at its code nearest 5 GHz: Bload draws
* I(vreg) = i0 + gl (vreg - vref), i0 and gl from the model bench's own DCO points at that code
* (the mean current from vreg at vref and at vref -+ 1 %; a behavioural source, noiseless). The
* ring's current is a train of pulses at 5 GHz, far above the regulator's loop: its mean and
* its slope against vreg are what the regulator sees. Within 0 V and the load's own value at
* vreg = 0 the source never pushes current into vreg (max(0, ...)).
* 1. .op at vdd = vdd_lo, the corner's vdd, vdd_hi: vreg at each (vreg_lo, vreg_0, vreg_hi), and
*    the regulator's current from vdd at the corner's vdd.
* 2. .noise at vreg at the corner's vdd, 20 points a decade from fnoise_lo to fnoise_hi: every
*    device's noise in the cell, and vref's (Hvn below, from the cell's statement),
*    written to ldo_noise.txt (f, onoise spectrum in V/sqrt(Hz)). The default solver: KLU breaks
*    .noise.
*
* model_ldo.inc holds: the corner's header (.include), spice/ldo.sp, .param vdd_lo vdd_hi i0 gl
* fnoise_lo fnoise_hi hvn.
.include model_ldo.inc
.param mm=0
Vdd vdd 0 {vdd} ac 1
* vref's noise as the cell states it (spice/ldo.sp: 100 nV/sqrt(Hz) white from the chip's
* reference): the thermal noise current of Rvn (1 kohm, shorted by Vsn) times hvn in series
* with the ideal source, hvn = vnref / sqrt(4 k T / 1 kohm) at the corner's temperature (set by
* the script). It loads nothing and carries no DC, so the cell's own Rf-Cf filter is as built.
Vref vref_src 0 {vref}
Rvn nvn 0 1k
Vsn nvn 0 0
Hvn vref vref_src Vsn {hvn}
Xldo vdd vref vreg 0 ldo
Bload vreg 0 I = max(0, {i0} + {gl} * (v(vreg) - {vref}))
* Tolerances: each `op` starts from the one before, and at ngspice's defaults Newton stops once an
* iteration moves each node by less than reltol (1e-3) of its voltage, about 0.6 mV at vreg: at ss,
* 125 C, doubled wires, under a 92 uA load, the 0.735 V point read 0.612442 V after the 0.665 V
* point and 0.611963 V from a fresh start, while the step run settles at 0.611961 V there
* (docs/failures.md, 110). At these tolerances the three points agree in any order to 1 uV; at
* reltol 1e-7 source stepping finds the same point from any nodeset on vreg (0.60-0.62 V).
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500
.csparam vdd_lo={vdd_lo}
.csparam vdd_hi={vdd_hi}
.csparam vdd0={vdd}
.csparam flo={fnoise_lo}
.csparam fhi={fnoise_hi}
.control
alter vdd dc = $&vdd_lo
op
let vreg_lo = v(vreg)
echo "vreg_lo = $&vreg_lo"
alter vdd dc = $&vdd_hi
op
let vreg_hi = v(vreg)
echo "vreg_hi = $&vreg_hi"
alter vdd dc = $&vdd0
op
let vreg_0 = v(vreg)
let idd_0 = -i(vdd)
echo "vreg_0 = $&vreg_0"
echo "idd_0 = $&idd_0"
noise v(vreg) vdd dec 20 $&flo $&fhi
setplot previous
wrdata ldo_noise.txt onoise_spectrum
quit
.endc
.end
