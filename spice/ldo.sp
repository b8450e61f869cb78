* ldo: the DCO's supply regulator (a leaf). Ports: vdd vref vreg vss.
*   vreg follows vref (0.614/0.620/0.626 V at ss/tt/ff) from vdd (0.665-0.735 V) at the DCO's whole
*   load (measured 46-116 uA from its slowest to its fastest code; designed for 10-155 uA, with the
*   ring's 1.3x resize); numbers and runs: docs/ldo.md. Quiescent current 0.47-0.67 mA, most of it
*   in stage 1, which is sized for vreg's noise.
* Loop: a pmos pass device (source vdd, drain vreg) driven by a two-stage amplifier that runs from
* vdd; the 300 pF on vreg sets the loop's dominant pole (output-dominant), so both amplifier stages
* stay wideband: stage 1 (nmos pair, pmos mirror) has its pole at several GHz, stage 2 (pmos common
* source against an nmos sink) near 1 GHz, over a crossover of 20-300 MHz (10-155 uA; phase margin
* 71-91 degrees in the design runs, docs/ldo.md).
* Stage 2 carries R2 to vdd: it lowers stage 2's gain to about 5 and its output resistance, which
* keeps the crossover under stage 2's pole at ff, and it ties the pass gate to vdd, so on a fast vdd
* step the pass device's gate follows its source. (An R2 + C2 lead-lag kept the DC gain but its C2
* started from 0 in a uic transient and took 100 ns to settle: docs/ldo.md, failure 1.)
* vref reaches the pair through Rf-Cf, a low-pass at 320 Hz (tt) that removes vref's own noise above
* 1 kHz (assumed 100 nV/rtHz white from the chip's reference); Rf's own thermal noise is 1.3 nV/rtHz
* at vf at 100 kHz and less above. At power-up Spre shorts Rf (precharges Cf to vref in about 50 ns)
* until a one-shot (Rpor-Cpor from vdd, tau 2 us) opens it: v(vdd) - v(npor) falls under 0.35 V
* 1.44 us (tt), 1.75 us (ss), 1.12 us (ff) after the start of a 100 ns vdd ramp (run G-6).
* Start from a uic transient (whole-loop decks, instance named Xldo, vreg on the deck's net vreg):
*   .ic v(vreg)={vref} v(xldo.vf)={vref} v(xldo.npor)={vdd}
* (vreg and the filter node at vref, the one-shot node at vdd: Spre open). The amplifier's own nets
* start at 0 and settle within 1 ns. vreg then moves from vref to its own DC value at the DCO's load
* (vref - 0.08 % at tt, - 0.07 % at ff: within 0.2 mV after 1.2 and 0.25 ns; vref - 0.25 % at ss, where
* the loop is slower: 18 ns); a deck may start vreg at the ldo bench's vreg_f32_mv instead.
* Device count: 11 FinFETs; ideal parts: Rf Cf Spre Rpor Cpor Rb Rb2 R2 Cout and wire loads.
.subckt ldo vdd vref vreg vss
* --- power-on one-shot and the vref filter (ideal parts, design review P2)
Rpor vdd npor {2meg*rscale}
Cpor npor vss {1p*cscale}
* closed while v(vdd) - v(npor) > 0.35 V: from vdd's rise until npor has charged. Only a fast ramp
* closes it: from 0 V in 1.7 us or less (ff, 0.665 V; datasheet, section 11), else vref must stand
* on the filter first. 20 mV of
* hysteresis (closes above 0.37 V, opens below 0.33 V), as a power-on detector has: without it
* ngspice aborted at ff in the model bench's power-up deck (timestep too small at node vf as vdd's
* ramp ended, docs/failures.md 85)
Spre vref vf vdd npor ldo_sw
.model ldo_sw sw vt=0.35 vh=0.02 ron=1k roff=1e15
* 10 Mohm x 50 pF: 320 Hz (tt). Rf's noise above the corner is sqrt(4kT/Rf)/(2 pi Cf f), 1.3 nV/rtHz
* at 100 kHz; the pair's gate leakage (a few pA at tt, more hot) drops 10-60 uV across Rf
Rf vref vf {10meg*rscale}
Cf vf vss {50p*cscale}
* --- bias: about 44 uA from vdd through Rb + Rb2 (7.5 kohm) into an LVT diode of 32 fins (+20 % over
* the supply range; the feedforward below is trimmed with it). 32 fins at 1.4 uA a fin: the diode's
* flicker, copied into the sink N7, was a third of vreg's noise at ss with 4 fins. nx, about 0.12 V
* above nb, biases the hot-corner feedforward Nfb; the split of the 7.5 kohm is its trim (5.34 k /
* 2.16 k: 0.01 kohm moves vreg's step by about 4 uV at ss, 3 uV at tt; docs/ldo.md, attempts)
Rb vdd nx {5.34k*rscale}
Rb2 nx nb {2.16k*rscale}
Nb nb nb vss vss nmos_lvt l=21n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)}
* --- stage 1, sized for noise (6 nV/rtHz at vreg from 0.1 MHz): tail 8x the diode (about 350 uA),
* RVT pair of 256 fins each (about 175 uA, weak inversion: gm about 5 mS each, so the white noise of
* pair and mirror is 2.5 nV/rtHz at vreg at tt; 256 fins of gate area hold their flicker at 100 kHz
* to about the same). RVT pair so that its Vgs (0.33-0.35 V) leaves it 0.1-0.2 V of Vds under the
* mirror at vdd = 0.665 V. 64 fins (a quarter of the current) gave 7.4 nV/rtHz at tt, 10.7 at ss.
Nt nt nb vss vss nmos_lvt l=21n nfin=256 delvtrand={mm*sigvt1/sqrt(256)*agauss(0,1,1)}
N1 nm vf nt vss nmos_rvt l=21n nfin=256 delvtrand={mm*sigvt1/sqrt(256)*agauss(0,1,1)}
N2 o1 vreg nt vss nmos_rvt l=21n nfin=256 delvtrand={mm*sigvt1/sqrt(256)*agauss(0,1,1)}
* mirror SLVT 256 fins: weak inversion, Vsg about 0.16 V, so the pair keeps its Vds at 0.665 V
N3 nm nm vdd vdd pmos_slvt l=21n nfin=256 delvtrand={mm*sigvt1/sqrt(256)*agauss(0,1,1)}
N4 o1 nm vdd vdd pmos_slvt l=21n nfin=256 delvtrand={mm*sigvt1/sqrt(256)*agauss(0,1,1)}
* --- stage 2: SLVT pmos common source (32 fins, an eighth of the mirror: 22 uA at o1 = nm) against
* an LVT sink of 22 fins (30 uA): the 8 uA between them is R2's and the feedforward's current at the
* pass gate's middle level, so the pair balances there. The sink pulls the pass gate to vss at
* dropout
N6 g o1 vdd vdd pmos_slvt l=21n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)}
N7 g nb vss vss nmos_lvt l=21n nfin=22 delvtrand={mm*sigvt1/sqrt(22)*agauss(0,1,1)}
* R2 to vdd: 20 kohm against the stage's own 70 kohm: gain about 5, pole near 1 GHz (see the header)
R2 g vdd {20k*rscale}
* --- supply feedforward into the pass gate. In triode the pass device's current rises with its
* Vds: at 45-115 mV of headroom a vdd step of 70 mV with its Vsg held moves its current by about
* 30 %. Nfa and Nfb, pmos with their sources on vdd and their gates on vss-referenced bias nodes,
* push current into g in proportion to vdd, so g rises more than vdd and the pass current holds
* (open-loop, at every frequency the pass gate's own node passes, near 1 GHz). Nfa (RVT 1 fin, gate
* nb, Vsg 0.40-0.44 V, near threshold) gives about the same share at every corner (0.2 mV of vreg's
* step a fin); Nfb (RVT 5 fins, gate nx, Vsg 0.29-0.32 V, weak inversion) acts about 4x more at ss
* (125 C) than at tt and hardly at ff (-40 C), where the pass device's gds/gm and the loop's gain
* differ. The DCO with its fine bank on inverted bits moves with vdd at a held vreg by +11..+29
* MHz/V at fine 0 and -7..-20 MHz/V at fine 63 (benches/ldo.py): the best vreg step is the one that
* centres those codes, -0.02 / -0.01 / 0 mV at tt / ss / ff for a 70 mV rise of vdd. Nfa's single
* fin and Nfb's tap (Rb/Rb2) put it at -0.05 / -0.01 / +0.06 mV (fitted DCO loads): ss, where the
* codes' spread is widest, is centred, tt and ff share what is left. The DCO's frequency error for
* the step: 0.04 % at most at tt, ss and ff (docs/ldo.md, attempts and run G-4).
Nfa g nb vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nfb g nx vdd vdd pmos_rvt l=21n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}
* --- pass device: LVT pmos 240 fins. Triode at 45 mV of headroom; dropout 5-16 mV at 1.3x the DCO's
* fastest code (87-151 uA, ff-ss), and it leaks well under a 10 uA load at ss (125 C), where vreg
* still regulates. LVT rather than SLVT: a tenth of the leakage for nearly the same drive at a
* full gate
Npass vreg g vdd vdd pmos_lvt l=21n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
* --- decoupling: 300 pF, the loop's dominant pole; with 0.03-0.7 S of loop transconductance it holds
* vreg through a vdd step (the pass current moves by tens of uA) and the ring's 5 GHz ripple (about 40-75 uV)
Cout vreg vss {300p*cscale}
* wire load on every net the leaf drives
Cw1 nb vss {cwire*cscale}
Cw0 nx vss {cwire*cscale}
Cw2 nt vss {cwire*cscale}
Cw3 nm vss {cwire*cscale}
Cw4 o1 vss {cwire*cscale}
Cw5 g vss {cwire*cscale}
Cw7 vf vss {cwire*cscale}
Cw8 npor vss {cwire*cscale}
Cw9 vreg vss {cwire*cscale}
.ends ldo
