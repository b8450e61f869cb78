# LDO: the DCO's supply regulator (design note and datasheet)

`spice/ldo.sp` is one leaf, `ldo`, ports `vdd vref vreg vss`. It makes the DCO's supply `vreg`
equal to `vref` (0.614 / 0.620 / 0.626 V at ss / tt / ff) from the chip's `vdd` (0.665-0.735 V),
and holds it through the supply's steps, so that the DCO's frequency does not follow `vdd`
(plan, section 2, row LDO; design review S1, L6, M1, M2, P2). The DCO (`spice/dco.sp`) sits on
`vreg` with its 70 control drivers (`spice/dco_drv.sp`); the output buffer's first stage also runs
from `vreg`.

## Use in a deck

- Instance it as `Xldo vdd vref vreg vss ldo`; signoff brings the leaf through `$SIGNOFF_NETLIST`
  (it is in `[library] cells` and in the `ldo` bench's cell list).
- `vref` is the chip's reference, fed through the cell's own 320 Hz filter; it draws no current
  from `vref` beyond the input pair's gate leakage (pA).
- Whole-loop decks that start `tran ... uic` set:

  ```
  .ic v(vreg)={vref} v(xldo.vf)={vref} v(xldo.npor)={vdd}
  ```

  `vf` is the filter's node, `npor` the power-on one-shot's (at `vdd` its switch is open). The
  amplifier's own nets start at 0 and settle within 1 ns. The precharge's own nets (`sn`, `sp`,
  `ns`, `sfb`, `pg`) start at 0 too: with `npor` at `vdd` the Schmitt stage's output `ns` is
  already where it belongs (low) and the switch's gate `pg` rises to `vdd` within a few ps, while
  `vf` sits at `vref` on both sides of the switch, so the lines need no change (run D's uic start
  reads as run B's, table below). vreg then moves from `vref` to its own
  DC value at the load, which lies 0.07-0.25 % under `vref` (the amplifier's load regulation; table
  below, `vreg_f32_mv`): within 0.2 mV after 1.2 ns at tt, 0.25 ns at ff, but 18 ns at ss, where the
  loop's crossover at the DCO's load is only 17-24 MHz and the move is 1.4 mV (1.2 mV of it left
  after 2 ns, a time constant of about 8 ns; run G-4). A deck that cannot afford that drift at ss may start `vreg` at the bench's
  `vreg_f32_mv` of its corner instead of `{vref}`.

## Circuit

An output-dominant two-stage regulator: the 300 pF on `vreg` is the loop's dominant pole, so both
amplifier stages stay wideband and the loop needs no compensation network.

| part | devices | size | why |
|---|---|---|---|
| pass device | `Npass` | pmos LVT 240 fins, source `vdd`, drain `vreg` | In triode at 45-115 mV of headroom. At 1.3x the fastest code's current (87-151 uA, ss-ff) dropout is 5-16 mV; it still regulates a 10 uA load at ss (125 C). LVT leaks a tenth of SLVT (tt, Vsg = 0) for nearly the same drive with a full gate. |
| stage 1 | `Nt`, `N1`, `N2`, `N3`, `N4` | tail LVT 256 fins (~350 uA); pair RVT 256 fins each; mirror SLVT 256 fins each | Sized for noise: in weak inversion the pair's and the mirror's gm (about 5 mS each) set the white noise, 256 fins of gate each the flicker at 100 kHz. RVT pair (Vgs 0.33-0.35 V) under an SLVT mirror (Vsg about 0.16 V) keeps the pair 0.1-0.2 V of Vds at vdd = 0.665 V. `vref` (filtered) on the diode side, `vreg` on the output side. Pole at several GHz. |
| stage 2 | `N6`, `N7`, `R2` | pmos SLVT 32 fins (gate on stage 1's output) against an LVT sink of 22 fins; 20 kohm to `vdd` | Drives the pass gate `g`. R2 holds stage 2's gain near 5 and its pole near 1 GHz, above the loop's crossover at ff, and ties `g` to `vdd`, so the pass device's Vsg holds on a fast step of `vdd`. `N6` (an eighth of the mirror) and `N7` balance at the pass gate's middle level (R2's and the feedforward's current between them), so the pair sits near zero offset there. The sink pulls `g` to vss at dropout. |
| supply feedforward | `Nfa`, `Nfb` | pmos RVT 1 fin (gate `nb`) and 5 fins (gate `nx`), sources on `vdd`, drains on `g` | A triode pass device's current rises with its Vds: a 70 mV step of `vdd` with Vsg held moves it by about 30 %, more than the loop's gain (30-60 dB at low frequency) can hide within the 0.05 % target. Both devices push current into `g` in proportion to `vdd`, so `g` rises more than `vdd`, at every frequency `g` passes. `Nfa` (Vsg 0.40-0.44 V, near threshold) acts about equally at every corner (0.18-0.21 mV of vreg's step for its one fin), `Nfb` (Vsg 0.29-0.32 V, weak inversion) about 4x more at ss (125 C) than at tt and hardly at ff (-40 C) (0.11 / 0.03 / 0.006 mV a fin at ss / tt / ff). Trimmed (fins, and `Nfb`'s tap through the split of Rb + Rb2) so that vreg's step centres the DCO's own supply term over fine 0, 32 and 63 at ss, where that term's spread is widest: vreg moves by -0.05 / -0.01 / +0.06 mV (tt / ss / ff, fine 32) for a 70 mV rise of `vdd` (attempts 5-7, below). |
| bias | `Nb`, `Rb`, `Rb2` | LVT diode 32 fins; 5.34 k + 2.16 k from `vdd` (44 uA) | 1.4 uA a fin: with 4 fins the diode's flicker, copied into `N7` and the tail, was a third of vreg's noise at ss. `nx` (0.12 V above `nb`) biases `Nfb`; the split of the 7.5 kohm (its sum sets `nb` and is kept) is `Nfb`'s trim: 0.01 kohm moves vreg's step by about 4 uV at ss, 3 uV at tt. From `vdd`: a bias from `vreg` deadlocked at power-up (failure 2); its +20 % over the supply range is inside the feedforward's trim. |
| decoupling | `Cout` | 300 pF x cscale on `vreg` | The loop's dominant pole and the charge reservoir: with a loop transconductance of 0.03-0.7 S it sets a crossover of 17-370 MHz; the ring's 5 GHz ripple is about I / (f C) = 40-75 uV (an estimate, not measured). Per-tile sized: 6x the filter's 50 pF; a larger C would lower the crossover and the uic start's speed further at ss. |
| vref filter | `Rf`, `Cf` | 10 Mohm x rscale, 50 pF x cscale: 320 Hz at tt (at most 10 kHz, P2) | Removes `vref`'s own noise above 1 kHz. Rf's thermal noise at `vf` is sqrt(4kT/Rf)/(2 pi Cf f): 1.3 nV/rtHz at 100 kHz. The pair's gate leakage drops 10-60 uV across Rf. |
| one-shot | `Rpor`, `Cpor` | 2 Mohm x rscale, 1 pF x cscale from `vdd` | `npor` follows `vdd` with tau 2 us (1.45-2.65 us, ff-ss): the time the precharge stays closed. |
| Schmitt stage | `Nsn1`-`Nsn3`, `Nsp1`-`Nsp3`, `Rfb`, `Cfb` | nmos LVT 4 + 2 fins against an RVT 1-fin feedback device to `vdd`; pmos RVT 2 + 2 fins against an RVT 1-fin feedback device to vss; feedback gates on `sfb`, ns through 3 Mohm x 100 fF (300 ns) | The six-transistor Schmitt trigger in place of the ideal switch's hysteresis (design review Q4). Rising threshold (sets the opening) 0.50-0.51 of `vdd` at ss-ff: the nmos stack's 4-fin LVT foot against the 1-fin RVT feedback device brings it from 0.59 (RVT 4 + 2) to half of `vdd`, so the switch opens at tau x ln 2 after the ramp; falling threshold 0.33-0.35 of `vdd` (pmos stack against its 1-fin feedback device): about 0.17 x `vdd` (115 mV) of hysteresis, against the ideal switch's 40 mV. The low-pass in the feedback keeps ngspice through the snap (failure 12); at DC `sfb` equals `ns`, so it leaves the thresholds of a slow ramp as they are. Thresholds from design runs K-1 (below). |
| gate driver | `Npi`, `Nni` | inverter, RVT 1 fin each | Turns the Schmitt's output `ns` (high while `npor` is low) into the switch's gate `pg` (low: closed). 1 fin drives the switch's 8 fins of gate (about 0.5 fF) in about 1 ns at the opening (read from run C). |
| precharge switch | `Npre` | pmos RVT 8 fins, source `vref`, drain `vf`, bulk `vdd` | A pmos, because its source sits at `vref`: a gate at vss gives it 0.61 V of Vsg, where an nmos gated from `vdd` would have 0.05-0.11 V. 8 fins: about 1.4 / 1.8 / 1.1 kohm on (tt / ss / ff, from an op, 1 fin 11.3 / 14.6 / 8.6 kohm), near the ideal switch's 1 kohm; Cf charges with tau 70 / 105 / 46 ns, 17 or more time constants before the opening. Off (gate at `vdd`, Vsg -0.05..-0.11 V) it is a resistance across Rf (its channel sees only the microvolts between `vref` and `vf`): RVT, at 1.2x LVT's on-resistance, for 5x or more of LVT's off-resistance (LVT 8 fins: 4.8 Mohm at ss against Rf's 11.5, failure 14). |

20 FinFETs (every one with its `delvtrand`): 11 in the regulator, 9 in the precharge (Schmitt 6,
inverter 2, switch 1); 10 ideal parts (Rf, Cf, Rpor, Cpor, Rfb, Cfb, Rb, Rb2, R2, Cout); 14 wire
loads (`cwire`) on the nets the leaf drives.

Noise model: `vref`'s own noise from the chip is assumed 100 nV/rtHz, white (a bandgap and its
buffer); the bench puts it in as the thermal noise of a resistor `Rvn` (= (100 nV)^2 / 4kT at the
run's temperature) in series with `vref`, buffered by a noiseless unity VCVS. Behind the 320 Hz
filter it contributes 0.3 nV/rtHz at 100 kHz: `noise_nv_max` and `noise_reg_nv_max` (Rvn at 1
mohm, the regulator's own) differ by 0.01-0.03 nV/rtHz.

## Definitions (what the bench prints)

- `vreg_mv`: vreg at the heavy load and the corner's vdd. `vreg_err_pct`: the worst of
  (vreg - vref)/vref over the five loads (fine 0, 32, 63, heavy, light) at vdd 0.665, 0.735 and the
  corner's vdd. `vreg_f32_mv`: vreg at the fine-32 load, the corner's vdd (the uic target).
- Loads: the DCO's current at `vref` and its incremental conductance, measured on an ideal vreg
  (`i_f32_ua` etc.); heavy = 1.3 x the current at code (0,0), the fastest (the ring may grow 1.3x);
  light = the current at code (63,63), the slowest (`i_light_ua`). The DCO's capacitance on vreg
  is taken as its switched capacitance I/(f vref) (20-30 fF, against 300 pF).
- `dropout_mv` (heavy load): vdd - vreg at the vdd where vreg has fallen 0.5 % under its value at
  vdd = 0.735 V (dc sweep of vdd, 1 mV steps). Plan: <= 35 mV, which leaves 0.665 V in regulation.
- `dc_err_pct`: the DCO's frequency error for the 70 mV step at DC,
  (df/dvreg x (vreg(0.735) - vreg(0.665)) + df/dvdd x 70 mV) / f, worst of fine 0, 32, 63 in the
  band whose fine 32 lies nearest 5 GHz (`band`). df/dvreg from vreg = vref and vref + 3 mV;
  df/dvdd from vdd = 0.665 and 0.735 V with vreg held at vref, the bits and `en` from vdd-level
  sources through the DCO's drivers (M1).
- `step_err_pct`: the same error in time, vreg(t) from the regulator on the fitted load over the
  100 ns after a 100 ps step of vdd (0.665 -> 0.735 V and back), the error averaged over the 4 ns
  before each instant (one reference period: what the loop's phase detector integrates), worst
  |value| over both directions and the three fine codes.
- The check (`direct_df_pct`, `pred_df_pct`): the DCO on the regulator, vdd stepping at 5 ns,
  11 ns, the frequency over [3, 5] ns and [7, 11] ns, minus the same run without the step (which
  removes the ring's and the regulator's start-up drift); `pred` combines the slopes with that
  run's own vreg. `direct_dvreg_mv` against `equiv_dvreg_mv`: vreg's shift in the direct run
  against the fitted-load run at the same times.
- `ring_light_pct`, `ring_heavy_pct`: a +10 % load step (100 ps edge): the excursion past the final
  value on the far side of the first excursion, as a share of the first. 0 = no ringing.
- `noise_nv_max`: the largest density of `.noise` at vreg from 0.1 to 100 MHz (20 points a
  decade, default solver), fine-32 load, vref's noise included. It is the 0.1 MHz point at every
  corner (flicker); `noise_nv_1m`, `noise_nv_10m` show the white floor.
- `iq_ua`, `power_uw`: vdd's current minus the load's, at the fine-32 load and the corner's vdd,
  and that times vdd. `pass_loss_uw`: the load current times (vdd - vreg), not in `power_uw`.
- `settle_ns`: vdd ramps 0 -> corner vdd over 100 ns from 10 ns (vref present throughout, load as
  a plain conductance of fine 32's current), 4 us: the last time vreg is more than 0.2 mV from its
  value at 4 us, counted from the start of the ramp; the precharge switch opens later with no
  visible step.
- `precharge_open_us`: in that run, the time from the ramp's start to the switch's gate `pg`
  rising through `vdd`/2 (before run C: `vdd - v(npor)` falling through 0.35 V, the ideal switch's
  threshold). `precharge_vf_open_uv`, `precharge_vf_end_uv`: `vf - vref` at that time and at 4 us
  (the precharge's error and the switch's charge on Cf at its opening; afterwards `vf` moves only
  with Rf x Cf, 0.5 ms). The run writes `powerup_nodes.txt` (vdd, npor, ns, pg, vf, vreg) to read.
- `uic_dev_mv`, `uic_settle_ns`: the uic start with the lines above, fine-32 load, 60 ns: the
  largest distance from the final value after 2 ns, and the last time it exceeds 0.2 mV.

## The bench

`benches/ldo.py` with the plain deck `benches/ldo.sp` (mode 1: the DCO on an ideal vreg; mode 2:
the regulator on the fitted load; mode 3: the DCO on the regulator). One ngspice run a step, one
thread, in `$SIGNOFF_DIR/ldo_runs/NAME`. DCO points: trap at 1/50 of the period (a point aborted by
ngspice runs again at 1/80, then 1/120), frequency from 4 cycles after 3. Any ngspice error,
aborted run or failed measure exits non-zero.

```
signoff sim signoff/lomvar.toml ldo --corner tt --out /work/hx/ldo/sim2_tt
```

## Runs

All runs nominal devices (mm = 0), the specification's wire load (lomvar-w1), on 2026-12-21
(machine date), branch `ldo` working tree (uncommitted; the lead commits).

- **G-1** tt / ss / ff: the bench on the cell with feedforward `Nfa` 1 fin, `Nfb` 6 fins
  (attempt 3 below). Wall minutes: 5.5 / 5.6 / 5.7 (two at a time: tt beside ss, then ss beside ff; the
  G-1 tt run predates the bench's retry of an aborted DCO run, which it did not need).
- **G-2** tt / ss / ff: the cell of attempt 4 (`Nfa` 2 fins, `Nfb` 4 fins), on the DCO before its fine bank
  took the inverted bit. Wall minutes: 4.9 / 4.8 / 3.5 (tt and ss side by side; ff
  beside the phase-margin design runs for its first minute).

- **G-3** tt / ss / ff (the lead's runs, in /work/hx/me/g3): the G-2 cell on the DCO whose fine bank
  takes the inverted bit (`spice/dco_fcell.sp` through one inverter, `spice/dco_fdrv.sp`). The tt and
  ss runs predate a change to `spice/dco_dummy.sp` (22:42 machine time; ff ran across it), so their DCO
  figures (band, loads) differ from G-4's.
- **G-4** tt / ss / ff: the re-trimmed cell (`Nfa` 1 fin, `Nfb` 5 fins, Rb 5.34 k / Rb2 2.16 k;
  attempt 6). `signoff sim signoff/lomvar.toml ldo --corner C --out /work/hx/ldo2/G4-C`. Wall
  minutes: 3.4 / 3.2 / 3.0 (tt and ss side by side, then ff beside a few one-second dc runs).

- **G-5** tt / ss / ff (the lead's, /work/hx/me/g5): G-4's cell with 20 mV of hysteresis on the
  power-on switch (`vh=0.02`, docs/failures.md 85), on the DCO of that time (ring 8/16/4 fins, coarse
  unit 0.77 fF): dc_err_pct -0.027 / -0.036 / 0.034, step_err_pct 0.027 / 0.039 / 0.035, noise_nv_max
  3.92 / 5.58 / 3.07, precharge_open_us 1.44 / 1.75 / 1.12, as G-4's within a few thousandths.
- **G-6** tt / ss / ff (the lead's, /work/hx/me/g6, run side by side): the same cell on the DCO as
  committed (ring 10/20/5 fins, coarse unit 1.0 fF, docs/failures.md 86): vreg_err_pct -0.13 /
  -0.38 / -0.10, dropout_mv 7.5 / 17.4 / 5.8, dc_err_pct -0.022 / 0.032 / 0.036, step_err_pct
  0.021 / 0.034 / 0.038, noise_nv_max 3.92 / 5.60 / 3.07, iq_ua 546 / 466 / 673, settle_ns 125 /
  212 / 111, uic_settle_ns 1.3 / 17.3 / 0.30; ring_heavy_pct at ff 2.1 (read from the waveform: a
  0.49 uV overshoot after a 22.8 uV load step, settled within 1 ns). The datasheet (section 11)
  gives G-6.

- **G-7** tt (the lead's, /work/hx/me/g7): G-6's cell and DCO after `benches/ldo.py` took its
  ngspice runs through `benches/ngrun.py`; every figure printed equals G-6's at tt (3.2 minutes).

Figures of G-4 (G-3 in brackets where it differs in a figure that matters; G-2's errors are in the
attempts):

| figure | tt | ss | ff | plan |
|---|---|---|---|---|
| band (fine 32 near 5 GHz), f | 5, 5.067 GHz | 0, 5.100 GHz | 14, 4.999 GHz | |
| load: light / fine 32 / heavy (uA) | 62.7 / 78.4 / 111.9 | 48.7 / 65.9 / 88.1 | 86.4 / 98.8 / 149.2 | |
| df/dvreg fine 0 / 32 / 63 (GHz/V) | 17.66 / 16.28 / 15.37 | 16.16 / 14.76 / 13.72 | 17.30 / 16.08 / 15.05 | |
| df/dvdd, vreg held, fine 0 / 32 / 63 (MHz/V) | 19.3 / 2.2 / -8.0 (G-3 17.5 / 2.5 / -6.6) | 29.5 / -1.9 / -22.5 (G-3 29.2 / -1.8 / -20.2) | 11.3 / 2.1 / -1.7 (G-3 11.0 / 1.8 / -11.1) | |
| vreg's DC step, 0.665 -> 0.735 V, fine 0 / 32 / 63 (mV) | -0.049 / -0.050 / -0.051 (G-3 -0.18) | -0.006 / -0.008 / -0.009 (G-3 -0.025) | +0.060 / +0.059 / +0.059 (G-3 -0.12) | |
| vreg_mv (heavy, corner vdd) | 619.36 | 612.00 | 625.51 | vref +- 1 % |
| vreg_err_pct (worst) | -0.12 (G-3 -0.18) | -0.33 (G-3 -0.40) | -0.09 (G-3 -0.13) | +- 1 % |
| vreg_f32_mv | 619.49 | 612.46 | 625.59 | |
| dropout_mv (heavy) | 6.2 | 15.1 | 4.8 | <= 35 |
| dc_err_pct (worst code) | -0.028 (G-3 -0.067) | 0.036 (G-3 -0.037) | 0.035 (G-3 -0.054) | <= 0.5 |
| step_err_pct (worst code) | 0.027 (G-3 0.067) | 0.040 (G-3 0.040) | 0.036 (G-3 0.052) | <= 0.05 |
| step_err fine 0 / 32 / 63 (%) | 0.016 / 0.013 / 0.027 | 0.040 / 0.008 / 0.038 | 0.036 / 0.023 / 0.017 | |
| check: direct / predicted (%) | -0.0113 / -0.0117 | -0.0020 / -0.0024 | 0.0233 / 0.0233 | |
| check: vreg shift direct / fitted load (mV) | -0.046 / -0.045 | 0.000 / 0.001 | 0.063 / 0.063 | |
| ring light / heavy (%) | 0.00 / 0.00 | 0.01 / 0.00 | 0.00 / 0.50 (G-3 0.003) | no ringing |
| noise_nv_max (= at 0.1 MHz) | 3.92 | 5.58 | 3.07 | <= 6 |
| noise at 1 / 10 MHz | 2.59 / 2.44 | 3.80 / 3.24 | 1.92 / 1.82 | |
| iq_ua / power_uw | 546 / 382 | 466 / 310 | 674 / 495 | tens to a few hundred uW |
| settle_ns (power-up, 0.2 mV) | 125 | 212 | 112 | |
| precharge_open_us | 1.44 | 1.75 | 1.12 | 1-2 |
| uic_dev_mv / uic_settle_ns | 0.12 / 1.2 (G-3 0.30 / 2.8) | 1.18 / 17.7 (G-3 1.54 / 23.8) | 0.004 / 0.25 (G-3 0.05 / 1.2) | a couple of ns |

Phase margin (design runs in /work/hx/ldo, not the bench: the loop opened at `N2`'s gate in a copy
of the cell, a series source there, resistor loads of 155, 62 and 10 uA, vdd 0.665 and 0.735 V):
74-82 degrees at 155 uA (crossover 130-370 MHz, ff the highest), 82-90 at 62 uA, 89-91 at 10 uA
(crossover 2-40 MHz); loop gain at 1 kHz 28-66 dB (ss the lowest). The bench's load steps show no
ringing at either end of the DCO's load, which agrees.

What the waveforms show (G-4, read before the figures were taken): on the 70 mV step at tt the
regulator alone lifts vreg by +14 uV 0.2 ns after the edge, then settles to -0.047 mV within 5 ns
(fine 0; the step down mirrors it); at ss it lifts vreg by +12 uV for about 1 ns and then falls as a
first-order move to -0.015 mV within about 30 ns, which is why ss's step error at fine 0 (0.040 %)
exceeds its DC error (0.036 %); the DC sweep's step differs from the transient's by the pair's gate
leakage across Rf, which moves `vf` only over milliseconds. The heavy load step at ff settles
monotonically within 0.8 ns; its 0.50 % "ringing" is an undershoot of 0.1 uV past the final value
at 6.0-6.6 ns, after a first excursion of 21 uV. Power-up: vreg follows vdd's ramp; at ff it
overshoots its final value by 3.5 mV at 114 ns (just after the ramp's end, gone by 150 ns; G-3:
0.63 mV), at tt and ss by nothing; the switch opens at 1.1-1.8 us with no step. The uic start is a
first-order move at every corner (ss: 1.4 mV, a time constant of about 8 ns).

## The precharge switch of FinFETs (design review Q4)

Until this change (run B) the switch across Rf was an ngspice `sw` model (`Spre`: 1 kohm on, 1e15 ohm off,
closed while `vdd - v(npor)` > 0.35 V with 20 mV of hysteresis either side). It is now the pmos
`Npre`, driven by the one-shot through the Schmitt stage and an inverter (table above; sizes and
their reasons beside the devices in `spice/ldo.sp`). Ports, `vf` and `npor` are unchanged, so the
whole-loop deck's `.ic` lines (`LDO_IC` in `benches/loopdeck.py`) need no change.

Runs (development session 2026-12-22, branch `budget-ldo`, nominal devices, wires = 1, each alone
on one core, `signoff sim signoff/lomvar.toml ldo --corner C -j 1 --out build/q4/RUN-C`):

- **B** tt / ss / ff: the bench before any change (commit d201796, ideal switch). Wall 128 / 138 /
  135 s.
- **A** tt / ss / ff: a first cut with an LVT switch (8 fins). tt and ss ran on the bench before
  its nodeset took the Schmitt's nets; ff's first attempt stopped (failure 13) and ran again with
  them. Wall 223 / 207 / 114 (stopped) + 213 s. Its off-resistance raised ss's noise (failure
  14); its figures are kept only in that entry.
- **C** tt / ss: the cell as committed (RVT switch, 8 fins) on the bench with the Schmitt's nets in
  its nodeset; wall 190 / 183 s. ff stopped in the dc sweep's op (failure 13, second part).
- **D** tt / ss / ff: the cell and the bench as committed (the dc sweeps start from the
  precharge's DC state as well). Wall 167 / 179 s at tt / ss; ff stopped again, in the light
  load's sweep at vdd = 0.691 V (failure 13).
- **E** ff: the sweeps one ngspice run a load: stopped in the same sweep (wall 83 s).
- **F** ff: as E, a stopped sweep run once more on a grid offset by 0.5 mV (the bench as
  committed; the light load's sweep took it). Wall 185 s. The tables give D at tt and ss, F at ff.
  **H** tt / ss: the bench and cell as committed (commit b25a956's files), wall 176 / 167 s: every
  figure equal to D's.
  D and C differ only in the dc sweeps' starting points: vreg by 1 uV at most, `dc_err_pct` by
  0.0003 % at most, every transient and noise figure equal.

DC leakage runs (**L-1**, plain ngspice op decks beside the bench in build/q4/dev: the committed
cell, the cell of commit d201796 with the ideal switch, both on the bench's fine-32 load of run B at
the corner, vdd and vref of the corner, rshunt 1e12 as the DCO runs use; tt and ff models also at
125 C, the worst for leakage):

| corner, temperature | vf - vref, ideal switch (uV) | vf - vref, Npre (uV) | vreg, Npre - ideal (uV) |
|---|---|---|---|
| tt, 25 C | -27.3 | -33.6 | -6.2 |
| tt, 125 C | -49.8 | -46.4 | +3.4 |
| ss, 125 C | -59.2 | -46.5 | +12.2 |
| ff, 125 C | -38.6 | -39.0 | -0.3 |
| ff, -40 C | op did not converge without the bench's nodeset (failure 4) | | bench, F against B: +2 |

`vf - vref` is the pair's gate leakage across Rf (its sign: the gates draw current out of `vf`).
The open switch acts on it as a resistance in parallel with Rf: at ss 8 RVT fins are 22 Mohm or
more (176 Mohm or more a fin, an op at Vds = -0.1 mV: at the solver's resolution), Rf 11.5 Mohm, so
the offset shrinks from -59 to -47 uV and vreg rises by 12 uV. The LVT cut of run A (38 Mohm a fin,
4.8 Mohm for 8) moved it by 38 uV. The bench's own `vreg_f32_mv` (dc sweep, 1 uV resolution in its
log) gives the shift of run D (F at ff) against run B as +8 / +23 / +2 uV (tt / ss / ff). Both are at the
solver's resolution for `vf`: its default abstol (1 pA) across Rf is 10 uV, runs C and D of the same cell
differ by 1 uV, and the op decks with abstol 1e-16 did not converge (L-2). Every shift is under 0.01 %
of frequency at the DCO's 0.3 % a mV, and about a tenth of the 0.2 mV race step or less; it is static (the
loop's run does not see it move), and it changes vreg's 70 mV step response by the
`dc_err_pct` differences in the table below.

Figures of runs B and D, F at ff (the bench's, every one it prints that moved or that the switch touches):

| figure (run B / run D; ff: B / F) | tt | ss | ff |
|---|---|---|---|
| `vreg_mv` | 619.280 / 619.288 | 611.678 / 611.699 | 625.465 / 625.465 |
| `vreg_err_pct` | -0.131 / -0.129 | -0.378 / -0.375 | -0.103 / -0.103 |
| `vreg_f32_mv` | 619.429 / 619.437 | 612.244 / 612.267 | 625.559 / 625.561 |
| `dropout_mv` | 7.48 / 7.48 | 17.40 / 17.32 | 5.79 / 5.79 |
| `dc_err_pct` | -0.0216 / -0.0220 | 0.0321 / 0.0285 | 0.0364 / 0.0364 |
| `step_err_pct` | 0.0212 / 0.0212 | 0.0340 / 0.0340 | 0.0379 / 0.0379 |
| `ring_light_pct` | 3.14e-07 / 7.71e-06 | 0.00242 / 0.00243 | 2.01e-05 / 4.95e-05 |
| `ring_heavy_pct` | 2.47e-05 / 1.48e-05 | 0.000109 / 0.00011 | 2.15 / 2.15 |
| `noise_nv_max` | 3.919 / 3.919 | 5.598 / 5.647 | 3.072 / 3.072 |
| `noise_reg_nv_max` | 3.906 / 3.907 | 5.593 / 5.637 | 3.041 / 3.041 |
| `iq_ua` | 546.3 / 546.3 | 465.7 / 465.7 | 673.4 / 673.4 |
| `settle_ns` | 125 / 125 | 212 / 204 | 111 / 111 |
| `precharge_open_us` | 1.437 / 1.492 | 1.748 / 1.925 | 1.123 / 1.093 |
| `precharge_vf_open_uv` | - / 1.43 | - / 1.11 | - / 2.05 |
| `precharge_vf_end_uv` | - / 2.11 | - / 1.58 | - / 2.90 |
| `uic_dev_mv` | 0.1115 / 0.1114 | 1.3393 / 1.3393 | 0.0013 / 0.0013 |
| `uic_settle_ns` | 1.275 / 1.275 | 17.295 / 17.295 | 0.295 / 0.295 |
| `direct_df_pct` | -0.0079 / -0.0079 | 0.0024 / 0.0023 | 0.0281 / 0.0281 |
| `pred_df_pct` | -0.0083 / -0.0082 | 0.0020 / 0.0019 | 0.0269 / 0.0270 |
shift +8 / +23 / +2

What the power-up waveforms show (run C, `powerup_nodes.txt`; vdd ramps 10-110 ns): `pg` stays at
0 from the first nanoseconds of the ramp (at ss it reads 83 mV at 30 ns, when `vdd` is 0.13 V, and
0.1 mV by 70 ns), so the switch conducts from the start: `vf` follows `vref` within 40 uV through
the ramp (the ramp's coupling into Cf) and within 10 nV by 1 us. `ns` follows `vdd` up and stays
high, `npor` climbs with its RC; when `npor` reaches half of `vdd` (0.359 V at tt, 0.339 V at ss)
`ns` falls over a few tens of ns and `pg` rises to `vdd` in about 1 ns: the switch opens at 1.49 / 1.92 / 1.09 us
(tt / ss / ff; B: 1.44 / 1.75 / 1.12 at the ideal switch's threshold). `vf` steps up by 1.4 / 1.1 / 2.0 uV there (`precharge_vf_open_uv`; 3.0 uV at ff 20 ns later) (the switch's channel and overlap charge onto
Cf, against the ideal switch's none) and then drifts only with Rf x Cf; vreg moves by the same few
microvolts, with no visible step. The precharge's error at the opening is below 20 nV.

The model bench's start-up (**M-1**, tt, alone on one core): `benches/model_ldo_start.sp` run by
`benches/model_meas.py`'s own `ldo_dc_noise` and `ldo_startup` (unchanged, called from a script in
build/q4 with the corner's header and the regulator's bench load of run B at fine 32, 91.37 uA + 482.4 uA/V), vdd
ramped over 100 ns, every node from 0, trap with 2 ns steps at most, 12.1 us: vreg within 0.2 mV of its DC value (619.436 mV, `model_ldo_dc.sp`) 0.484 us after
the ramp's end and within it to the run's end (22 uV off at 12.1 us), so the start-up settle
reads (`settled`); wall 4 s. The same
with the cell of commit d201796 (**M-0**): 0.352 us, 619.435 mV, 21 uV off at the end; wall 2 s. The 0.13 us
more is the filter's precharge from 0 V: every node starts at 0 in that deck, and Cf charges
through 1.4 kohm (tau 70 ns) instead of 1 kohm (50 ns), eight time constants to 0.2 mV. Both are far
inside the logic's 4.1 us wait. The model bench's own load (the DCO at its
code nearest 5 GHz) was not used: it comes from that bench's DCO runs, not run here.

Design runs **K-1** (development session 2026-12-22, plain ngspice decks in build/q4/dev, the
Schmitt stage and its inverter alone at the corner's vdd and temperature, trap with 2 ns steps at
most): `npor` ramped 0 -> vdd over 10 us and back over 10 us, the threshold read where `ns`
crosses 0.35 V, as a share of vdd, rising / falling: tt 0.512 / 0.340, ss 0.503 / 0.354, ff 0.513
/ 0.330. Sizes tried on the way (rising threshold, with the low-pass): RVT nmos stack 4 + 2 fins 0.59,
6 + 2 0.57; LVT 2 + 2 0.55 at ss and stopped at tt and ff (the snap, failure 12); LVT 4 + 2, as
committed, 0.50-0.51 and ran at every corner. The same stage
on Rpor-Cpor with vdd ramped over 100 ns ran through at 1 and 2 ns steps at tt, ss and ff with the
3 Mohm x 100 fF feedback low-pass (failure 12 has those that did not).

Not run: mismatch (mm = 1) of the Schmitt's thresholds and of the switch (the opening at ss, 1.92
us, is 0.08 us from the plan's 2 us, and the rising threshold's spread with `delvtrand` is not
measured), doubled wires, a power-down and re-start of `vdd` (the falling threshold is only seen in
the design runs K-1), the whole-loop deck with the new cell.

## Area (an estimate, not a layout)

Method: every FinFET as its fins at the kit's pitches, one fin under one gate taking one fin pitch
by one gate pitch (27 nm x 54 nm = 0.001458 um^2; ASAP7 PDK design rule manual, rules FIN.S.1 and
GATE.S.1, tables 3.3.1 and 3.4.1), then an allowance for what a layout adds (dummy gates at each
finger group's ends, diffusion breaks, the n-well's spacing, contacts and the first metals'
routing); the capacitors as thin-oxide MOS capacitors at the gate-capacitance density of the same
footprint. The kit has no resistor device, so the resistors (Rf 10 Mohm, Rpor 2 Mohm, Rfb 3 Mohm,
Rb + Rb2 7.5 kohm, R2 20 kohm) are not estimated: a 10 Mohm resistor in a back-end metal or a
FinFET pseudo-resistor is a separate choice, open.

| part | fins (or pF) | area |
|---|---|---|
| regulator: Npass 240, stage 1 5 x 256, Nb 32, N6 32, N7 22, Nfa 1, Nfb 5 | 1612 fins | 2.35 um^2 of fin-gate footprint |
| precharge: Schmitt 12, inverter 2, Npre 8 | 22 fins | 0.03 um^2 |
| devices with a 4x layout allowance | 1634 fins | about 10 um^2 |
| Cout 300 pF, Cf 50 pF, Cpor 1 pF, Cfb 0.1 pF (tt, cscale 1) | 351.1 pF | 7600 um^2 at 46.2 fF/um^2; 9100 um^2 with a 1.2x allowance (dummies and contacts at the array's edges, the wiring of its plates) |
| the regulator, devices and capacitors | | about 9100 um^2 (0.009 mm^2, about 95 um square), resistors not included |

Gate-capacitance density (**K-2**, development session 2026-12-22, tt, a plain ngspice .ac at 1 MHz in build/q4/dev):
one `nmos_lvt` of 100 fins, source, drain and bulk on vss, its gate at 0.62 and 0.70 V: 0.0673 fF a
fin at 0.62 V (0.0689 fF at 0.70 V), that is 46.2 fF/um^2 of fin-gate footprint at the regulator's 0.62 V. The output buffer's note (docs/obuf.md) gives about
0.055 fF a fin for an inverter's input at tt, which agrees. The capacitors are nearly all of the
estimate; the devices (most of them stage 1's 1280 fins, sized for noise) add about 0.1 %. A deep-trench or MIM capacitor is not
in the kit.

A thin-oxide MOS capacitor does not serve `Cf`: its gate leaks 0.47 pA a fin at tt and 0.98 pA at
ss (0.62 V, an op, **K-3**), 0.35-0.84 uA for 50-57.5 pF, and that across Rf's 10-11.5 Mohm is
volts. `Cf` needs a metal (fringe) capacitor, whose density in this kit is not known here (no
capacitor device, no metal capacitance table read), so its 50 pF at the MOS density above (1100
um^2) is a lower bound of its area; the estimate is open for it. `Cout`'s leakage (2.1 / 4.4 uA at
tt / ss) is a load vreg carries; `Cpor`'s (7-15 nA) holds `npor` 14-30 mV under vdd across Rpor,
inside the Schmitt's margin.

## Targets

Met at tt, ss and ff (G-4): vreg within +- 1 % of vref (worst -0.33 %, ss heavy), dropout <= 35 mV
(worst 15.1 mV), DC error <= 0.5 % (worst 0.036 %), step error <= 0.05 % within 100 ns (worst
0.040 %, ss fine 0; tt 0.027 %, ff 0.036 %), noise <= 6 nV/rtHz from 0.1 to 100 MHz with vref's
included (worst 5.58, ss, at 0.1 MHz), no ringing at the lightest and heaviest loads (ff heavy: 0.1
uV, above), the precharge opening in 1-2 us.

Not met or met only in part:

- The uic start settles within a couple of ns at tt and ff, not at ss: 18 ns to 0.2 mV (the
  offset of -0.25 % at the DCO's load, moved at the ss loop's 17-24 MHz crossover). Workaround for
  decks: start vreg at `vreg_f32_mv`. A cure would be more DC gain (the R2 + C2 lead-lag did that
  but broke the uic start itself, failure 1).
- Power: 310-495 uW of quiescent power (0.47-0.67 mA), more than the DCO itself (37-73 uW from ss's fine-32 load to ff's fastest code):
  stage 1 carries 350 uA for the noise target at ss (64-fin stage 1 at 90 uA: 10.7 nV/rtHz at ss).
  It is inside "a few hundred uW"; a lower-noise topology (chopping is not available in a static
  deck; a larger-L pair is not allowed at l = 21n) is not tried.
- The step target is met with 0.010 % (ss) to 0.023 % (tt) of margin, by a trim. Its floor at ss
  is the DCO's own: at a held vreg the 70 mV step moves the frequency by +0.038 % at fine 0 and
  -0.033 % at fine 63 (G-4), so no vreg step gets ss under about 0.035 %. Mismatch (mm = 1) is not
  run in the bench; a sensitivity of the trim was run instead (quick dc runs in /work/hx/ldo2/it,
  on G-3's fitted loads, one device's `delvtrand` set to +-1 sigma): `Nfa` (20 mV, one fin) moves
  vreg's step by about +-0.015 / +-0.016 / +-0.031 mV at tt / ss / ff, `Nfb` (9 mV, five fins) by
  +-0.04 / +-0.04 / +-0.023 mV: together about +-0.013 % of frequency at ss for one sigma, more
  than ss's margin. More fins at the same current (lower Vsg) would shrink it; not tried.

Not run: mismatch seeds (the cell carries `delvtrand`; the bench runs mm = 0 only), doubled wires
(lomvar-w2), a .pz or loop-gain figure inside the bench (phase margin comes from the design runs
above), vdd steps at other bands than the one near 5 GHz, the heavy load as the real DCO (the
heavy load is the fitted one scaled 1.3x). No plots are committed: `docs/plots/` is outside this
block's files.

## Attempts (step error, the target that needed them)

1. No feedforward (R2 to vdd, bias from vdd): a 70 mV step moved vreg by +0.45 mV at tt and +0.96
   mV at ss on 100 uA resistor loads, about 0.1-0.25 % of frequency: the pass device's triode gds
   against 30-50 dB of loop gain.
2. One feedforward pmos (RVT 2 fins, gate `nb`): +0.05 mV at tt and ff, +0.62 mV at ss; 3 fins
   overshot tt and ff (-0.26 mV) before ss came right. One device cannot follow the corners.
3. Two devices, `Nfa` (near threshold, flat) and `Nfb` (weak inversion, 5x hot): within +-0.1 mV of
   zero at every corner on resistor loads (G-1: 0.026 / 0.044 / 0.070 % at tt / ss / ff). The
   bench showed the DCO's own df/dvdd through its drivers (9-32 MHz/V) adds 0.02-0.04 %, which
   made ff miss (0.070 %, fine 0).
4. The same pair re-trimmed to let vreg fall 0.04-0.2 mV with vdd (`Nfa` 2, `Nfb` 4): G-2.
5. The DCO's fine bank moved to the inverted bit (G-3, attempt 4's cell): df/dvdd at a held vreg
   now changes sign across the fine codes (tt +17.5 / +2.5 / -6.6 MHz/V at fine 0 / 32 / 63, ss
   +29 / -2 / -20, ff +11 / +2 / -11), so a falling vreg no longer cancels it, it adds to it:
   dc -0.067 / -0.037 / -0.054 %, step 0.067 / 0.040 / 0.052 % at tt / ss / ff. The error at a code
   is df/dvreg x vreg's step + df/dvdd x 70 mV; df/dvreg / f is 0.29-0.33 % a mV at every code, so
   the best vreg step centres the codes' own terms: -0.02 / -0.013 / +0.002 mV at tt / ss / ff
   (G-3's slopes), leaving 0.016 / 0.034 / 0.015 %. ss, where the codes' spread is widest, needs
   its step within about +-0.01 mV of that; tt and ff accept about -0.09..+0.05 and -0.08..+0.08 mV.
   G-3 had -0.18 / -0.025 / -0.12 mV.
6. Re-trim on the bench's own parts (its mode-2 dc sweep and vdd steps on G-3's fitted loads,
   scored with G-3's DCO slopes; scripts in /work/hx/ldo2/it; it reproduces G-3's figures to the
   last digit). Effects on vreg's step per device added (tt / ss / ff, mV): `Nfa`'s first RVT fin
   on `nb` -0.19 / -0.21 / -0.18, its second -0.26 / -0.37 / -0.23; an RVT fin on `nx` -0.03 /
   -0.11 / -0.006; LVT on `nb` -0.34 / -0.36 / -0.36 (too coarse); SLVT on `nx` -0.14 / -0.20 /
   -0.12; LVT on `nx` -0.08 / -0.19 / -0.04; an RVT fin with its gate on vss broke regulation at
   ff (vreg 19 % low). `Nfa`'s fins set tt and ff together, `Nfb` and its tap set ss. With the
   Rb/Rb2 split solved for ss's centre (sum 7.5 k kept), the worst DC error over the codes
   (predicted, tt / ss / ff): `Nfa` 1 + `Nfb` 6 (split 5.05 k) 0.020 / 0.035 / 0.043 (ff at +0.085
   mV); `Nfa` 1 + `Nfb` 4 (5.79 k) 0.053 / 0.034 / 0.019; `Nfa` 1 + `Nfb` 4 + one SLVT fin on `nx`
   (5.30 k) 0.063 / 0.034 / 0.040; `Nfa` 2 + `Nfb` 5 (4.68 k) 0.056 / 0.034 / 0.050; `Nfa` 1 + `Nfb` 5
   (5.34 k) 0.027 / 0.034 / 0.034, chosen. Its predicted step error: 0.027 / 0.039 / 0.035 %.
7. G-4, the bench on attempt 6's cell (on the DCO as changed since G-3): step 0.027 / 0.040 /
   0.036 %, dc -0.028 / 0.036 / 0.035 % at tt / ss / ff, the other figures kept (table above).

## Failures

1. **R2 + C2 lead-lag in stage 2.** It gave stage 2 its full gain at DC (vreg offset 0.2-1 mV
   instead of 1-4) while keeping the crossover low, but in a `uic` start C2 began at 0 V across
   instead of about 0.3 V and vreg wandered by 1-5 mV for 100 ns (R2 x C2). Fix: R2 alone to vdd;
   the offset that came back was balanced by the sink's size (`N7`).
2. **Bias from vreg.** A bias resistor from vreg (vdd-independent currents) deadlocked at power-up:
   vreg = 0 gives no bias, the sink is off, R2 holds the pass gate at vdd and vreg stays at 0 (the
   dc solution found exactly that). Fix: bias from vdd; its supply dependence is in the
   feedforward's trim. A resistor from vref would have worked but loads the chip's reference.
3. **An .ac of the stopped DCO for its capacitance on vreg** did not reach an operating point
   (floating coarse-unit nets behind open switches, ngspice's gmin and source stepping both
   failed). Fix: the DCO's switched capacitance I/(f vref) stands for it (20-30 fF against 300 pF:
   it changes nothing).
4. **`.noise`'s operating point failed** (gmin and source stepping) at the fitted load's 390 uS,
   though the same cell passed at 150 uS. Fix: the dc sweep's node voltages at the corner's vdd go
   in as `.nodeset` of every op-based regulator run.
5. **Bench, subcircuits and `.if`.** `.if (mode ...)` blocks that left out the DCO still failed
   with "unknown subckt": ngspice expands subcircuits before it drops a false block. Fix: the DCO
   level is included in every mode.
6. **Bench, the window average.** The first check read a vreg shift of -0.88 mV where the waveform
   showed +0.02 mV: the average over a window divided by the window's length while summing only the
   steps inside it (one 4 ps step short of 3.85 ns is 0.1 % of 0.62 V). Fix: divide by the summed
   steps. Found by reading the waveform against the figure.
7. **Bench, the check's start-up drift.** At ss the DCO's frequency was still rising by 0.05 % over
   the first 3 ns after a uic start, so the check (before/after windows of one run) disagreed with
   the prediction (0.090 % against 0.061 %). Fix: the same run without the step is subtracted
   (then 0.0369 against 0.0374 %).
8. **Bench, the ring figure.** The first version took the old level's distance from the final
   value for the first excursion and printed 100 % and 565 % for monotone responses. Fix: the
   opposite-side excursion after the largest one, as defined above.
9. **Bench, en's ramp.** en rising in 40 ps, under one step of a slow point (12 ps), aborted the
   transient (timestep too small). Fix: en rises over 10 steps of the run's coarsest point, and an
   aborted DCO run is run again at a finer step.
10. **Noise, first sizing.** Stage 1 at 64 fins and 90 uA gave 7.4 / 10.7 / 5.5 nV/rtHz at tt / ss /
    ff (0.1 MHz; pair and mirror about equal, half of it flicker). 4x the current and the fins, and
    the bias diode 8x its fins (its flicker through `N7` was then a third of the rest), give 3.9 /
    5.7 / 3.1.
11. **First cut's offset.** With `N7` at half the tail's ratio the pair balanced away from the pass
    gate's level and vreg sat 1 % high at ss on a light load. Fix: the sink sized to stage 2's
    current at the pass gate's middle level.

12. **The Schmitt stage's snap stopped ngspice.** The six-transistor Schmitt with its feedback
    devices' gates on its output stopped every transient at the snap with "timestep too small"
    (at the stack's mid node `sp`, steps as small as 6e-21 s), at tt, ss and ff, with 1 or 2 ns
    steps at most (the model bench's start-up deck allows 2 ns), on a slow ramp of `npor` and on
    Rpor-Cpor alike; 1 to 10 fF on the mid nodes, gear, reltol 1e-4, itl4 = 100, rshunt, gmin or
    trtol changed nothing, and a latch-type Schmitt (an inverter pair with a weak keeper) stopped
    at random sizes and corners. A 1 ps step ran through; a model copy with `bulkmod = 0` (a
    diagnosis only, never used) ran through at 5 ns steps, so the trouble lies in the model's bulk
    terms at the snap, where (in the 1 ps run) the nodes cross their rails by about 0.1 mV; the
    cause inside the model is not found (compare failure 7 of docs/failures.md, the DCO's
    stacked pull-up). Fix: the
    feedback devices' gates follow the output through 3 Mohm x 100 fF (300 ns); 1 Mohm x 10 fF
    and 10 Mohm x 10 fF still failed at some corner, 3 Mohm x 100 fF ran at 1 and 2 ns steps at
    tt, ss and ff (design runs K-1).
13. **The bench's runs found no operating point at ff.** First (run A-ff, first attempt) the
    light load step's transient op ("timestep too small", every node NaN): the nodeset from the
    dc sweep did not hold the Schmitt's nets, and an op from nothing fails in this cell (failure
    4). Fix (`benches/ldo.py`): `sn`, `sp`, `ns`, `sfb` and `pg` join that nodeset. Then (run
    C-ff, the RVT switch) the dc sweep's own op for the second load, after the first load's sweep
    had run ("timestep too small" at `npor`, vdd = 0.6 V). Fix: the sweeps start from the
    precharge's DC state (`npor` and `pg` at vdd, `ns`, `sfb`, `sn` at 0, `vf` and vreg at vref)
    as a nodeset, each load in its own ngspice run. Then (runs D-ff, E-ff) a point inside the light
    load's sweep (vdd = 0.691 V, "timestep too small" at `npor`). Fix: a stopped sweep runs once
    more on a grid offset by half a step (0.6005-0.7605 V; the measures interpolate): run F-ff.
    The cause inside the model is not found; ff's dc sweeps stay the bench's weakest point.
14. **An LVT switch shunted Rf when open.** With the switch open its channel sees only the
    microvolts between `vref` and `vf`, but at ss (125 C) 8 LVT fins at a Vsg of -51 mV are about
    4.8 Mohm (38 Mohm a fin), against Rf's 11.5 Mohm: vreg's noise at ss rose from 5.60 to 5.89
    nV/rtHz at 0.1 MHz (run A against B; the plan's bar is 6) and vreg moved by +38 uV (L-1 on
    that cut). Fix: RVT, 5x or more of the off-resistance for 1.2x the on-resistance; 5.65
    nV/rtHz in run C.

## Found outside this block (not changed here)

- The DCO at ss code (0,0) measured 6.74 GHz at vreg = 0.614 V in this bench (the brief's figure
  was 5.05 GHz); the DCO's current at its slowest code is 46-85 uA (ss-ff), not 10-20 uA: most of
  it does not scale with frequency (tt: 61 uA at 1.42 GHz against 86 uA at 8.37 GHz).
- The DCO's own frequency moves with vdd at a held vreg by an amount that, since its fine bank
  takes the inverted bit, changes sign across the fine codes: +11..+30 MHz/V at fine 0, -2..+2 at
  fine 32, -2..-22 at fine 63 (G-4, ff to ss): up to 0.038 % of frequency for the 70 mV step at
  ss, which the regulator cannot cancel at every code at once (it sets ss's floor of about 0.035 %).
- `spice/dco_dummy.sp` changed between G-3's tt/ss runs and G-4 (22:42 machine time): at tt the
  band nearest 5 GHz moved from 6 to 5 and fine 32's load from 74.0 to 78.4 uA. Not this block's
  file; G-4 runs on the working tree as it stood.