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
  amplifier's own nets start at 0 and settle within 1 ns. vreg then moves from `vref` to its own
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
| precharge and one-shot | `Spre` (+ `.model ldo_sw`, 1 kohm / 1e15 ohm, 0.35 V), `Rpor`, `Cpor` | switch across Rf; 2 Mohm x 1 pF from `vdd` | Spre closes while `vdd - v(npor)` exceeds 0.37 V and opens when it falls under 0.33 V. On the bench's 100 ns ramp it falls through 0.35 V 1.44 us (tt), 1.75 us (ss), 1.12 us (ff) after `vdd` starts to rise (measured, `precharge_open_us`). Charges Cf toward `vref` with a 50 ns time constant (0.4 us to within 0.2 mV from 0 V). It serves a fast ramp only (worked out from these values, linear ramp from 0 V, `vref` rising alongside): `vdd` must reach its value within 1.7 us (ff, 0.665 V; 2.7 us at tt, 0.70 V); slower than 1.9 us (2.9 us at tt) it never closes, Cf charges through Rf (0.5 ms) and calibration fails. Otherwise `vref` stands 8 filter time constants (4.0 ms tt, 5.3 ms ss) before `vdd` rises. |

11 FinFETs (every one with its `delvtrand`), 9 ideal parts, 9 wire loads (`cwire`) on the nets
the leaf drives.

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

## Targets

Met at tt, ss and ff (G-4): vreg within +- 1 % of vref (worst -0.33 %, ss heavy), dropout <= 35 mV
(worst 15.1 mV), DC error <= 0.5 % (worst 0.036 %), step error <= 0.05 % within 100 ns (worst
0.040 %, ss fine 0; tt 0.027 %, ff 0.036 %), noise <= 6 nV/rtHz from 0.1 to 100 MHz with vref's
included (worst 5.58, ss, at 0.1 MHz), no ringing at the lightest and heaviest loads (ff heavy: 0.1
uV, above), the precharge opening in 1-2 us after the bench's 100 ns ramp.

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