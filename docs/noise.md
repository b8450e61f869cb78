# Ring phase noise and the jitter budget (design review L7)

An estimate from the impulse sensitivity function (ISF) and `.noise`, after Hajimiri and Lee
("A General Theory of Phase Noise in Electrical Oscillators", equations for white and flicker
noise with cyclostationary sources). It is the figure the loop model takes for the ring
(`noise.csv`), and it decides whether the ring needs more power before anything is fitted to it.

Files: `benches/ring_noise.py` (search, kicks, combination, budget; `measure(...)` for
`benches/model.py`), `benches/ring_isf.sp` (the ring with charge kicks), `benches/ring_noise.sp`
(the noise current into a ring node at a held bias point). The script writes the small include
files (corner, leaves, codes, kicks, bias points) into the run folder and runs the decks there.

## Method

1. **Code.** The code nearest 5.0 GHz at the corner: secant steps on the period over the coarse
   code at fine 32, then over the fine code; each point a short kick-free run of
   `benches/ring_isf.sp` (trap, 50 steps a cycle, mean of 3 periods after 2 cycles of start-up).
   ph0 carries the real output buffer into 20 fF, `ckd` 2 fF; the DCO runs from `vdd` (no LDO yet).
2. **ISF.** One transient at that code, trap at T/208 (>= 200 steps a measured cycle): 4 + 4
   unperturbed cycles, then 24 charge kicks into ph0, 3 cycles apart, at phases spread over one
   cycle. A kick is a trapezoid (1.5 ps top, 0.5 ps edges) of charge dq = 1 % of one node's
   charge a cycle (I_avg T / 3; 0.067 fC at tt, 1.9 % of q_max); the script integrates the
   source it wrote and fails unless it carries that charge. A kick's phase shift is read from
   the edges of all three nodes (six edge trains): the mean offset from the period grid in the
   cycles two and one before the kick and one and two after it, each side carried to the kick
   along its own drift.
   Gamma(x) = q_max dphi/dq. One node only: the three stages are the same circuit and the other
   nodes carry dummies of ph0's loads, so their ISFs are this one shifted by a third of a cycle.
3. **Sources.** At 16 phases of one unperturbed cycle, the three node voltages from the
   transient are held by ideal sources (the level with ph1, ph2 brought out) and `.noise` at
   1 MHz (default solver: KLU breaks `.noise`) gives each device's current noise into ph0, split
   into flicker (`_1overf`, S = K/f) and white (the rest: channel thermal, gate and resistor
   noise). `.ac` at 1 GHz gives ph0's small-signal capacitance there.
4. **Combination** (g = Gamma/q_max, means over the cycle, three nodes):
   white FM L(df) = 3 mean[g² S_w] / (8 pi² df²); flicker L_fl(df) = 3 sum_dev (mean[g sqrt K_dev])²
   / (8 pi² df³), each device's flicker taken as one source modulated over the cycle; the 1/f³
   corner f_c is their ratio. q_max = C_ph0 (cycle mean) x swing; L does not depend on it.
5. **Ring jitter in the loop**: L(df) = L_w(1 MHz) (1 MHz/df)² (1 + f_c/df), high-passed by a
   type-II loop of 10 MHz closed-loop -3 dB bandwidth, zeta = 1.2, integrated 10 kHz-100 MHz:
   sigma_t = sqrt(2 int L |1-H|² df)/(2 pi f0).

### Reading the waveforms (what was checked before the figures were believed)

- Settling: the offset one cycle after a kick equals the offset two cycles after it within
  0.002 ps (shifts up to 1.0 ps at tt, 1.5 ps at ss): the amplitude disturbance is gone within
  a cycle. The bench checks every kick (the drift must match across it within 3 % of the
  largest shift) and fails otherwise.
- Drift: without kicks the period still drifts slowly after start-up (tt, coarse 8: 199.700 to
  199.689 ps over 80 cycles; ss, coarse 1: 199.61 to 199.38 ps), most likely the nets behind
  the open coarse switches settling (not isolated). A kick-free run of the same deck at tt and
  at ss gave each kick's shift directly (kicked minus unkicked edge times): the drift-carried
  reading matches it within 0.2 % of the largest shift at tt and 2 % at ss (development runs,
  2026-12-20).
- Resolution: 256 steps a cycle with 30 kicks against 202 steps with 24 kicks (tt): rms of
  Gamma/q_max within 0.3 %, mean within 0.6 %.
- Linearity: the same run with dq doubled at tt: white FM within 0.04 dB, Gamma_rms within
  0.25 %, Gamma_dc within 0.1 %.
- Shape at tt: Gamma is positive from x = 0.72 to 0.19 (the rise of ph0 and the part of the
  cycle before it in which the driving stage's input falls), peak 1.51 at the crossing (x = 0
  is ph0's rising mid-rail crossing), negative from 0.19 to 0.70, minimum -0.97 near x = 0.44
  (ph0's falling crossing). The rise and fall differ, hence Gamma_dc = 0.16.
- Sources: the driving stage dominates; the flicker sum is 85 % its pmos pull-up (np1), 14 %
  the input nmos, under 1 % the enable foot; the buffers' inputs and the bank switches are
  negligible.

## Figures (bench `ringnoise`, development session, 2026-12-20)

`signoff sim signoff/lomvar.toml ringnoise --corner CORNER` (the configuration's bench: DCO
leaves and obuf), 5.0 GHz, one core, machine shared with other helpers' runs.

| figure | tt | ss | ff |
|---|---|---|---|
| code (coarse, fine) | 8, 20 | 1, 46 | 18, 41 |
| f_meas_hz | 5.0076e9 | 5.0104e9 | 5.0042e9 |
| white_fm_dbc_1mhz | -78.95 | -75.85 | -82.16 |
| (stationary form: cycle-mean noise x Gamma_rms²) | -77.82 | -74.61 | -80.95 |
| flicker_corner_hz | 1.12e6 | 0.85e6 | 2.13e6 |
| gamma_rms | 0.915 | 1.137 | 0.956 |
| gamma_dc | 0.164 | 0.282 | 0.234 |
| qmax_fc | 3.48 | 2.78 | 5.91 |
| ring_power_uw (DCO from `vdd`, with ckd buffer and dummies) | 71.1 | 53.6 | 99.1 |
| ring_thermal_jitter_ps | 2.11 | 3.02 | 1.46 |
| ring_flicker_jitter_ps | 0.94 | 1.17 | 0.90 |
| ring_jitter_ps | 2.32 | 3.24 | 1.72 |
| wall time | 184 s | 198 s | 182 s |

The ss corner is worst although its band is the lowest code: at ss the 5 GHz band is coarse 1,
the least capacitance (q_max 2.8 fC) and the least power (54 uW) for the same frequency, so the
noise charge weighs more. Against the ring bound, (8/3)(kT/P)(f0/df)² at tt's 71 uW is
-84 dBc/Hz for an ideal rail-to-rail ring with long-channel noise; the estimate sits 5 dB above
it (a slow three-stage ring, short-channel excess noise, the dummies' and the `ckd` buffer's
power counted in P).

## Jitter budget, 5.0 GHz tt, 10 kHz-100 MHz, 10 MHz type-II loop (zeta 1.2)

`python3 benches/ring_noise.py --budget -78.95 1.12072e6 5.00755e9 7.21 2.2`

| line | ps rms | source of the number |
|---|---|---|
| ring thermal (white FM, high-passed) | 2.11 | this estimate |
| ring flicker (1/f³, high-passed) | 0.94 | this estimate |
| TDC quantization: tau²/12 at 250 MHz, low-passed | 0.72 | tau = 7.21 ps (TDC note, tt) |
| sigma-delta dither | 2.20 | first cut's loop waveform, TIE over its last 32 cycles (a tone near 50-60 MHz) |
| reference, -150 dBc/Hz at 250 MHz, low-passed | 0.11 | assumed floor |
| regulator and `vref` (M2) | planned 1.0 (<= 1.0) | not in this sum: the loop model measures it (below, "The regulator's line") |
| **RSS** | **3.28** | (3.43 with a 1.0 ps regulator line) |

The same with the ss and ff rings and TDCs (tau 10.8, 4.93 ps) and the tt dither (not measured
there): 4.06 and 2.84 ps; the specification's jitter rows are at tt only. **At tt the RSS is
under the 3.5 ps of design review L7**, so the plan does not require the ring to be resized
before fitting; it holds with 0.07 ps to spare once the plan's 1.0 ps regulator line is added.
The ring misses the plan's own DCO row (L(1 MHz) <= -83 dBc/Hz: -78.95 at tt, -75.85 at ss;
flicker corner <= 1 MHz: 1.12 MHz at tt, 2.13 at ff) and its ring line (<= 2.1 ps: 2.32), and
the RSS misses the plan's 3.0 ps and R8's 2.7 ps. The largest line is the dither (2.2 ps measured
against the plan's 1.5).

## The regulator's line (design review M2)

The DCO runs from vreg, the regulator's output (spice/ldo.sp), so vreg's noise, the regulator's
own and vref's, is frequency noise of the ring through its supply gain:
S_f(f) = K_v² S_v(f), L(f) = S_f / (2 f²), with K_v = df/dvreg at the running code. It is a line
of its own in the loop model's jitter (`jitter_regulator_ps`, and in `jitter_rms_ps`, the jitter
row's total), measured by the model bench at the corner (benches/model.py; model/README.md,
"Regulator" and task `jitter`):

- S_v: `.noise` at vreg (benches/model_ldo_dc.sp) at the corner's vdd, 1 kHz-125 MHz, the
  regulator loaded as the DCO at its band nearest 5 GHz (its measured mean current from vreg and
  that current's slope against vreg), with vref's noise as the cell states it (100 nV/sqrt(Hz)
  white at the cell's vref pin, which its Rf-Cf filter takes down above 320 Hz at tt).
- K_v: the DCO's tables at vreg = vref -+ 1 % (vdd held), at each code.
- In the loop: vreg's noise drawn once a reference cycle with that PSD, as FM held over the
  cycle; the share is sqrt(J_all² - J_all but the regulator²), as the ring's shares.

### Regulator line, measured

`signoff sim signoff/lomvar.toml model --corner tt|ss` (runs M2-tt, M2-ss of this session,
2026-12-21, the two side by side; spice/ldo.sp and spice/dco.sp as they stood at 22:39, before
either is committed):

| figure | tt | ss |
|---|---|---|
| load: the DCO at its code nearest 5 GHz (coarse, fine) | 6, 16: 78.5 uA, 410 uA/V | 1, 16: 65.6 uA, 319 uA/V |
| K_v: (df/f)/(dvreg/vreg) at band 5 GHz, fine 32 (`meas_dco_dfdvreg_pct_pct`) | 2.00 %/% | 1.79 %/% |
| vreg at the corner's vdd | 619.49 mV | 612.48 mV |
| DC rejection over 0.665-0.735 V (`meas_ldo_dc_rej_db`) | -62.9 dB | -74.6 dB |
| 70 mV step, vreg's 4 ns mean: largest / at 1 us | 0.048 / -0.048 mV (up), +0.048 mV (down) | 0.017 mV both |
| vreg's noise at 1 MHz; over 0.1-100 MHz | 2.59 nV/sqrt(Hz); 22.7 uV rms | 3.80 nV/sqrt(Hz); 19.2 uV rms |
| start-up: settle to 0.2 mV after vdd's ramp; the logic's wait | 0.35 us; 4.10 us | 0.41 us; 4.10 us |
| `jitter_regulator_ps` (share) | **0.86** | **0.90** |
| `jitter_only_regulator_ps` (alone) | 1.95 | 2.80 |
| `jitter_rms_ps` (total, with it) | 4.33 | 5.63 |

The regulator's line is under the plan's 1.0 ps at both corners. Its noise is the amplifier's
white noise (vref's 100 nV/sqrt(Hz) is filtered away above 320 Hz at tt); the response to a
70 mV step is a monotonic move of tens of uV within a few ns (the waveforms were read: no
overshoot, nothing faster than a period hidden by the 4 ns means). The totals are dominated by
the ring's thermal FM (3.42 ps at tt, 4.35 at ss, with the ring's noise from
benches/ring_noise.py in the same runs: -78.2 and -75.8 dBc/Hz at 1 MHz). ff was not run.

## Resize option (not applied; the lead decides)

Thermal FM dominates (2.11 of 2.32 ps), so longer gates alone would not meet the DCO row; at a
given frequency L goes as 1/(ring power). Scaling every ring leaf by k (stage fins, fine cell
fins, coarse unit capacitor and switch) keeps the frequency plan and divides both the white and
the flicker L by k; the fixed loads (output buffer's first stage and its dummies, `ckd` buffer)
do not scale, so the power grows by less than k.

Measured with scratch copies of the leaves scaled by k = 2 (build/ only; `measure()` at tt with
that netlist, 2026-12-20): stage pmos 6, enable pmos 2, input nmos 12, foot 24 fins; fine cell
pmos 4 and nmos 2 fins; coarse unit 1.54 fF behind a 4-fin SLVT switch. Band nearest 5 GHz:
coarse 9, fine 41; white FM -82.06 dBc/Hz (-3.1 dB), flicker corner 1.33 MHz, ring jitter
1.64 ps, power 113 uW (1.59 x). Budget RSS at tt: 2.84 ps (3.01 with a 1.0 ps regulator line).

For the plan's -83 dBc/Hz at tt, k = 2.5 by the same law (-82.06 - 10 log 1.25 = -83.0): stage
pmos 8 (7.5), enable pmos 3, input nmos 15, foot 30 fins; fine cell pmos 5, nmos 2-3 fins;
coarse unit 1.93 fF behind a 5-fin SLVT switch; power about 71 + 1.5 x 42 = 134 uW (the k = 2
step added 42 uW), far under the 4 mW row; ring about 1.47 ps; RSS at tt about 2.75 ps. Not
simulated. Every DCO table, K_fine and the loop gains move with it. The flicker corner does not
scale: it is set by Gamma_dc (the rise/fall asymmetry) with the pmos pull-up's flicker; balancing
the edges (pull-up fins against the starved pull-down) or a longer pull-up would lower it; not
tried here.

## Not done

- Mismatch samples, the doubled wire load, temperature and supply ends: not run.
- The ring's figures above (ringnoise bench) were taken with the DCO on `vdd` before the
  regulator and have not been rerun here; the model bench's runs M2-tt and M2-ss measured the
  ring through benches/ring_noise.py with the DCO on vreg (-78.2 and -75.8 dBc/Hz at 1 MHz). The
  regulator's line is the loop model's (above).
- Flicker is read at one frequency (1 MHz) as K/f per device; the white part is what remains at
  1 MHz. Noise of the bank switches reaches ph0 through their capacitors and is counted at 1 MHz
  only (its weight near the carrier's harmonics is under 1 % of the stage's by RC).

## Design failures met

1. `.noise` operating points at 7.5 s each: with 1 Tohm shunts the floating nets behind open
   coarse switches sent ngspice through gmin and source stepping into a transient op. Fix: rshunt
   1 Gohm in the noise deck (0.7 nA at most; its noise 4 orders under the devices'); 16 points
   in 30-60 s.
2. ISF shifts biased by the ring's slow drift (at ss 0.18 ps a cycle against 2 ps shifts, the
   bench's check failed). Cause: the period settles for tens of ns after start-up. Fix: each side
   of a kick is carried along its own drift (two windows each side), checked against kick-free
   runs at tt and ss.
3. Code search at ss, coarse 63: "timestep too small" at 50 and 64 steps a cycle. Fix: the run
   again at the next finer step (80 passed); the first bracket is now coarse 0..32.
4. Kick charge 4/3 of its intent: the pulse's amplitude was set from its flat top alone, leaving
   out its two 0.5 ps edges, so Gamma read 1.33 x high and L 2.5 dB pessimistic (first tt, ss,
   ff runs: -76.45, -73.33, -79.65 dBc/Hz). Found reading the kick source against the deck's
   comment. Fix: amplitude from top plus one edge, and the script integrates the source it wrote.
