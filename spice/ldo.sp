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
* at vf at 100 kHz and less above. At power-up the pmos switch Npre shorts Rf (precharges Cf to vref,
* tau 46-105 ns) until a one-shot (Rpor-Cpor from vdd, tau 2 us) opens it through a FinFET Schmitt
* stage and an inverter (its gate pg rises once npor passes half of vdd): 1.5 us (tt) after vdd
* starts to rise, 1.9 us (ss), 1.1 us (ff): docs/ldo.md, runs D and F.
* Start from a uic transient (whole-loop decks, instance named Xldo, vreg on the deck's net vreg):
*   .ic v(vreg)={vref} v(xldo.vf)={vref} v(xldo.npor)={vdd}
* (vreg and the filter node at vref, the one-shot node at vdd: the Schmitt stage reads npor high and
* Npre's gate goes to vdd within a few ps, with vf already at vref). The amplifier's own nets
* start at 0 and settle within 1 ns. vreg then moves from vref to its own DC value at the DCO's load
* (vref - 0.08 % at tt, - 0.07 % at ff: within 0.2 mV after 1.2 and 0.25 ns; vref - 0.25 % at ss, where
* the loop is slower: 18 ns); a deck may start vreg at the ldo bench's vreg_f32_mv instead.
* Device count: 20 FinFETs (11 in the regulator, 9 in the precharge: Schmitt 6, inverter 2, switch 1);
* ideal parts: Rf Cf Rpor Cpor Rfb Cfb Rb Rb2 R2 Cout and wire loads.
.subckt ldo vdd vref vreg vss
* --- power-on one-shot, its Schmitt stage and the precharge switch (design review P2, Q4)
* Rpor-Cpor: npor follows vdd with tau 2 us (x rscale x cscale: 1.45-2.65 us, ff-ss)
Rpor vdd npor {2meg*rscale}
Cpor npor vss {1p*cscale}
* Schmitt stage on npor (6 FinFETs, output ns: high while npor is low). Thresholds in npor / vdd, a
* slow ramp (docs/ldo.md): rising 0.50-0.51, falling 0.33-0.35 at ss-ff, so the switch opens when
* npor has charged halfway (tau x ln 2 after vdd's rise: 1.0-1.9 us, ff-ss) and only closes again
* on a fall of about 115 mV, well beyond any ripple on vdd (the ideal switch had 40 mV)
* nmos side (sets the rising threshold): LVT stack of 4 + 2 fins against a 1-fin RVT feedback
* device (Nsn3, gate on sfb, pulling sn toward vdd): 4 fins in Nsn1 bring the rising threshold down
* from 0.59 (RVT 4 + 2) to 0.51 of vdd, halfway up npor's RC
Nsn1 sn npor vss vss nmos_lvt l=21n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Nsn2 ns npor sn vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nsn3 vdd sfb sn vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* pmos side (sets the falling threshold): RVT stack of 2 + 2 fins against a 1-fin RVT feedback
* device to vss (Nsp3): falling threshold 0.33-0.35 of vdd, about 0.17 vdd of hysteresis
Nsp1 sp npor vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nsp2 ns npor sp vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nsp3 vss sfb sp vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* the feedback devices' gates follow ns through a 300 ns low-pass (3 Mohm x 100 fF, ideal parts):
* with their gates on ns directly every sizing tried here stopped ngspice at the snap ("timestep
* too small" at the stack's mid node, 1-2 ns steps, docs/ldo.md failure 12); with the low-pass the
* snap spreads out, and at DC sfb = ns, so a slow ramp's thresholds stand
Rfb ns sfb {3meg*rscale}
Cfb sfb vss {100f*cscale}
* inverter to the switch's gate pg (low, switch closed, while npor is low); 1 fin each: the
* switch's 8 fins of gate are about 0.5 fF, and pg's edge (about 1 ns) follows the Schmitt's
Npi pg ns vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nni pg ns vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* precharge switch across Rf: pmos RVT 8 fins between vref (source) and vf. A pmos: its source
* sits at vref (0.61-0.63 V), so a gate at vss gives it 0.61 V of Vsg, where an nmos gated from vdd
* would have 0.05-0.11 V. 8 fins: on-resistance at most 1.4 / 1.8 / 1.1 kohm (tt / ss / ff; 11.3 /
* 14.6 / 8.6 kohm a fin, an op at 125 C), near the ideal switch's 1 kohm: Cf charges
* with tau 70 / 105 / 46 ns, 17 or more time constants before the switch opens. Off (gate at vdd,
* Vsg -0.05..-0.11 V) it is a resistor across Rf (its channel sees only the microvolts of vref -
* v(vf)): RVT rather than LVT, at 1.2x the on-resistance, for 5x or more of that resistance (LVT:
* 38 Mohm a fin at ss, 4.8 Mohm for 8 fins against Rf's 11.5, which raised vreg's noise at ss from
* 5.60 to 5.89 nV/rtHz, docs/ldo.md failure 14). Bulk on vdd as every pmos here
Npre vf pg vref vdd pmos_rvt l=21n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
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
Cw10 sn vss {cwire*cscale}
Cw11 sp vss {cwire*cscale}
Cw12 ns vss {cwire*cscale}
Cw13 sfb vss {cwire*cscale}
Cw14 pg vss {cwire*cscale}
Cw9 vreg vss {cwire*cscale}
.ends ldo
