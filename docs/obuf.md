# OBUF: the output buffer

`spice/obuf.sp`, a leaf; ports `in out vreg vdd vss`. It takes the ring node `ph0` and drives the
20 fF clock load. Stage 1 runs on `vreg` (the DCO's regulated supply, as the ring that drives it),
stages 2-4 on `vdd`; stage 2 restores the level (design review M4). The figures below up to
"Design failures met" were measured with the whole buffer on vdd; the runs on the regulated supply
are in "On the regulated supply" at the end.

## Structure and sizes

Four inverters (non-inverting overall), p/n fins: 8/8, 12/25, 18/18, 54/54 since issue 32's fix
(section "The codes the loop runs: the fix" below; 5/4, 6/12, 18/18, 54/54 from the third attempt,
runs OB-4, OB-5, until then); stage 1's nmos is SLVT, stage 2's LVT, the rest RVT. The bullets
below describe the second attempt (2/2, 6/8, all on vdd), whose reasons for the skew and the later
stages still hold.

- Stage 1 keeps nfin 2/2, so ph0's load (4 fins of gate) is as before; the DCO loads its other
  ring nodes with equal dummies (`spice/dco_dummy.sp`, the same devices), so the ring stays
  symmetric. The two bench decks that stand in for it (`benches/dco.sp`, block `standin`;
  `benches/model_dco.sp`, `Nlp`/`Nln`) carry the same devices, with a comment saying so.
- Stage 1 is skewed: pmos RVT against nmos SLVT (about 125 mV lower threshold), so it switches
  at 0.394 / 0.397 / 0.394 vdd at tt / ss / ff (DC, where the RVT 2/2 stage sat at 0.496 / 0.509 /
  0.487). The ring node ph0 rises about 1.7 times slower than it falls (the cause of the
  first attempt's miss, under "Design failures met" below): it is high 44-46 % of the period
  at vdd/2 but 50.1-51.6 % above 0.4 vdd at every corner and band (nominal, measured below),
  so the lower threshold takes the output from about 44 % to about 50 %. The ring's edges scale with its period across the bands,
  so the correction is nearly the same share of the period at every frequency; the flavours
  differ only in work function on this kit, so the skew tracks the corners.
- Gate capacitance is about 0.055 fF a fin at tt (Miller included, measured), so 20 fF is about
  360 fin-loads: an effort of about 90 from stage 1's 4 fins, about 3 a stage over four stages.
  Every internal edge stays near 10 ps and the output edge is sharp (8 ps 20-80 % at tt).
- pmos and nmos are about equal per fin on this kit, so stages 3 and 4 are p = n. Stage 2 has two
  more nmos fins (6/8): its faster pull-down brings clk_out's fall slightly earlier and sets the
  nominal duty in the middle of the window (6/7 gave 49.8-51.4 %, 6/8 49.4-51.1 % over tt, ss, ff
  and the three bands, nominal DCO + OBUF).
- The later stages are large, so the duty spread under mismatch from the buffer comes almost all
  from stage 1 (2 fins: 14 mV sigma a device); the ring's own spread adds to it.

## Figures

Bench: `benches/obuf_check.py`, a signoff command bench: an ideal 50 % clock with 35 ps edges (rail
to rail), 20 fF x cscale on `out`; duty at vdd/2 over the last 8 periods; nominal devices, then 20
mismatch samples (mm = 1, seeds 1..20) at each frequency. Its deck is the plain
`benches/obuf_check.sp`, which includes `obuf_run.inc` (seed, corner, leaf, mm, period, step and
length), written by the script for each run. Run with
`signoff sim signoff/lomvar.toml obuf --corner CORNER` (`command = "python3 benches/obuf_check.py"`,
cell `obuf`), about 20 s a corner.

| figure | tt | ss | ff |
|---|---|---|---|
| duty at 2.5 GHz, nominal (`obuf_duty_2g5_pct`) | 51.47 % | 51.52 % | 51.46 % |
| duty at 5.0 GHz, nominal (`obuf_duty_5g_pct`) | 52.95 % | 53.04 % | 52.93 % |
| duty, mean - 3 sigma, worst of 2.5 and 5.0 GHz, 20 seeds (`obuf_mm_duty_lo_pct`) | 50.68 % | 50.57 % | 50.73 % |
| duty, mean + 3 sigma (`obuf_mm_duty_hi_pct`) | 54.51 % | 54.89 % | 54.31 % |
| power at 5.0 GHz with 20 fF (`obuf_power_uw_5g`) | 81.33 uW | 77.98 uW | 85.82 uW |
| in rising to out rising (`obuf_delay_ps`) | 30.52 ps | 41.97 ps | 22.75 ps |
| out 20-80 % rise (`obuf_edge_ps`) | 8.18 ps | 14.10 ps | 4.88 ps |

Run H10-obuf: `signoff sim signoff/lomvar.toml obuf --corner tt|ss|ff --out
build/signoff/h10.obuf.CORNER`, 2026-12-20, development session, with the skewed first stage.
On this ideal, symmetric input the buffer is no longer centred, by design: its first stage
switches near 0.39 vdd, so a 35 ps rail-to-rail edge is seen about 4 ps early on the rise and
late on the fall (+1.5 % of the period at 2.5 GHz, +3 % at 5 GHz). The skew is there to undo the
ring node's own asymmetry; the duty rows are judged on the ring (buffer bench below). The
earlier RVT 2/2 first stage gave 49.75-50.12 % nominal and 47.80-51.63 % as mean -/+ 3 sigma here.
The plan's line for OBUF alone (50 +- 3 % as mean +- 3 sigma) was written for this ideal input and
no longer holds on it (54.3-54.9 % at the top, 5 GHz); the bench judges no row. Once the LDO is
built and the ring swings to `vreg` (design review, finding M4), the first stage's threshold has to
be set again against that swing.

This is the buffer alone on an ideal input. The specification's duty rows are judged on the buffer
bench below: the ring node's own duty and edge shape there add to these figures. Not run here:
3.75 GHz, a real ring waveform, doubled wire load.

## Buffer bench: DCO + OBUF at the codes the loop runs (rows duty_low, duty_high)

`benches/buffer.py` (its docstring has every step and figure), signoff command bench `buffer`
(cells: the DCO leaves and `obuf`). Its deck is the plain `benches/buffer.sp`: the DCO level with
its code sources, ph0 into OBUF, 20 fF x cscale on `clk_out`, 2 fF x cscale on `ckd`; the script
writes only the deck's include (seed, corner, leaves, mm, the segments). Per corner, in one run:

1. The codes the loop runs, at the corner, nominal devices, from the DCO deck with the same load:
   for 2.5, 3.75 and 5.0 GHz, band search's band (the highest coarse code still fast at fine 11),
   the fine code calibration stores there (the target's code, rounded), and the outermost fine
   codes of the tracker's dither at its hop thresholds (9 and 54 while the band's offset is under
   39 LSB; `rtl/tracker.sv`): nine code points.
2. 40 named seeds (the same at every corner), one transient a seed: the nine code points in turn
   on the same draw, each read over one settled cycle; the first 8 seeds also at 5.0 GHz at the
   two other supplies of 0.665, 0.70 and 0.735 V.
3. Duty at `clk_out`'s crossings of vdd/2. At the corner's vdd: mean and sigma over the 40 seeds
   a code point. At the other supplies: the nominal shift from two more OBUFs on their own supply
   driven by a copy of ph0, plus the check seeds' mean shift less the copies' (the share of the
   DCO's drivers and dummies, which the copies hold at the corner's vdd: -0.11 point at ff,
   0.665 V, within 0.03 elsewhere in DU-4), and the check seeds' spread added to sigma (derived,
   not a 40-seed measurement there).

`duty_lo_pct` and `duty_hi_pct` are the least mean - 3 sigma and the largest mean + 3 sigma over
the nine code points and three supplies.

Run R-11 (the clean-clone CI run of commit aa979df, 2026-12-24, both sign-off runs side by side; the circuit
as it stands: ph0's fine cells `dco_fcell0` with `dco_fload`, OBUF 8/8, 12/25, 18/18, 54/54):

| figure | tt, wires = 1 | ss, wires = 1 | ff, wires = 1 | tt, wires = 2 | ss, wires = 2 | ff, wires = 2 |
|---|---|---|---|---|---|---|
| `duty_lo_pct` (row duty_low, >= 45 %) | 46.39 | 47.11 | 46.08 | 46.36 | 46.69 | 45.87 |
| `duty_hi_pct` (row duty_high, <= 55 %) | 53.47 | 53.99 | 52.84 | 53.57 | 54.26 | 52.83 |
| mean over the nine code points, corner vdd, 40 seeds | 49.79-50.32 | 49.89-50.26 | 49.60-50.04 | 49.85-50.11 | 49.70-50.58 | 49.56-49.97 |
| sigma over the nine code points | 0.91-0.97 | 0.91-0.95 | 0.90-0.94 | 0.91-0.97 | 0.85-1.00 | 0.92-0.99 |
| nominal duty, nine code points x three supplies | 49.47-50.67 | 49.90-51.14 | 49.11-50.09 | 49.44-50.52 | 49.73-51.56 | 48.97-50.01 |
| band, calibrated fine code at 2.5 / 3.75 / 5.0 GHz | 31,36.48 / 16,29.98 / 8,33.25 | 18,21.40 / 8,28.47 / 3,15.99 | 55,19.25 / 30,31.85 / 18,20.86 | 28,22.48 / 14,31.52 / 7,25.82 | 16,17.70 / 7,20.91 / 2,28.31 | 49,25.63 / 27,24.47 / 16,17.95 |
| wall time (min), both sign-off runs side by side on 8 cores | 20.0 | 18.3 | 20.6 | 20.5 | 18.0 | 22.1 |

Every least figure is at 0.665 V (at 3.75 or 5.0 GHz), every largest at 5.0 GHz and 0.735 V.
Both rows hold at every corner and both wire loads: `duty_low` with at least 0.87 point of margin
(ff, doubled wires), `duty_high` with at least 0.74 (ss, doubled wires). Over the fine codes the
tracker holds (9 to 54) the mean moves at most 0.23 point at a target, the rest of the window is
the supply (about 0.7-0.9 point from 0.665 to 0.735 V) and three sigma (2.6-3.0 points).

## ph0's fine cells and OBUF's sizes

clk_out's duty at the codes the loop runs is set by ph0's edges and OBUF's thresholds:

- ph0's 21 fine cells are `dco_fcell0`, a pmos and an nmos that switch on together with the bit, so
  their load covers ph0's whole swing and both edges alike, and the duty holds over the fine code;
  `dco_fcell`, a pmos alone, inverts only while its node is above |Vtp| and slows the node's fall
  more than its rise, which cancels round the ring on ph1 and ph2 but not on ph0. A fixed load
  `dco_fload` on ph0 keeps the three ring nodes' weights, so the bands step evenly (`docs/dco.md`);
- OBUF's first stage is 8/8 (RVT pmos, SLVT nmos), its second 12/25 (RVT pmos, LVT nmos), the
  dummies on ph1 and ph2 the same first stage with 2.04 fF for the second's gates: the wider first
  stage has less threshold mismatch and sharper edges into the level restore, which moves the
  duty less with vdd.

Run DX-7 (DCO + OBUF at static codes, nominal, tt, band 9, a development harness deck, 2026-12-24):
clk_out's duty 49.62 / 49.79 % at fine 9 / 54 at 0.665 V and 50.46 / 50.60 % at 0.735 V. The
design failures that led here are in `docs/failures.md` 110.

## The buffer bench's first method (superseded)

`benches/buffer.py`, signoff command bench `buffer` (cells: the five DCO leaves and `obuf`). The
deck is `benches/buffer.sp`, a plain ngspice deck: the DCO level with its code sources, `ph0` into
OBUF, 20 fF x cscale on `clk_out`, 2 fF x cscale on `ckd`, and a `.control` loop that sets the
codes of each frequency with `alter` and runs one transient each, writing `clk_out` and `ph0`. It
includes `buffer.inc` (the seed before the header, the leaves, mm = 1, codes, steps, lengths),
which the script writes once a seed. Per corner, in one run:

1. Codes at the corner, nominal devices: the DCO deck `benches/dco.sp` with this load (OBUF into
   20 fF) finds, by a secant search at fine 32 and the period interpolated over the fine code,
   the band and fine code nearest 2.5, 3.75 and 5.0 GHz (11-12 DCO points, 50 steps a cycle).
2. 40 named seeds (the first 40 primes above 1000, listed in the script, the same at every
   corner), one ngspice run each; every device of the DCO and OBUF draws `delvtrand` from
   sigvt1/sqrt(nfin); the three frequencies run on the same draw (one chip).
3. Trap at a fixed step of 1/210 of the nominal period (a sample whose cycle comes out with fewer
   than 200 steps runs again at its own period); 4.5 periods a run; duty at vdd/2 over the three
   whole cycles after 0.8 periods of start-up, from the first edge of either polarity.

Figures: `duty_lo_pct` (min over frequencies of mean - 3 sigma), `duty_hi_pct` (max of mean +
3 sigma), per frequency `duty_mean_*_pct`, `duty_sigma_*_pct`, the ring node's own duty
`ph0_duty_mean_*_pct`, the nominal and mean frequency and the frequency's sigma.

Run H5-buffer: `signoff sim signoff/lomvar.toml buffer --corner tt|ss|ff` (ff with
`--out build/signoff/lomvar-w1.sim.buffer-ff`), 2026-12-20, development session:

| figure | tt | ss | ff |
|---|---|---|---|
| `duty_lo_pct` (row duty_low, >= 45) | **40.95 (missed)** | **39.05 (missed)** | **41.37 (missed)** |
| `duty_hi_pct` (row duty_high, <= 55) | 47.74 | 48.01 | 47.60 |
| duty mean / sigma at 2.5 GHz | 44.54 / 0.95 | 44.93 / 1.03 | 44.50 / 0.86 |
| duty mean / sigma at 3.75 GHz | 44.87 / 0.96 | 42.54 / 1.16 | 44.06 / 0.90 |
| duty mean / sigma at 5.0 GHz | 44.05 / 1.03 | 43.41 / 1.15 | 44.89 / 0.90 |
| ring node ph0's duty (mean) at 2.5 / 3.75 / 5.0 GHz | 45.23 / 45.08 / 44.37 | 45.99 / 43.93 / 45.53 | 44.79 / 44.28 / 45.10 |
| codes (coarse, fine) at 2.5 / 3.75 / 5.0 GHz | 28,37 / 14,52 / 7,52 | 14,28 / 5,62 / 1,47 | 52,57 / 29,60 / 18,41 |
| frequency sigma over the seeds | 2.0-2.2 % | 2.0-2.3 % | 1.8-1.9 % |
| largest duty spread between the three cycles of a run | 0.007 % | 0.054 % | 0.014 % |
| wall time (ngspice CPU), one core, on a loaded machine | 13 m 31 s (13 m 18 s) | 13 m 38 s (13 m 31 s) | 14 m 27 s (14 m 12 s) |

The waveforms (tt, seed 1013 of a two-seed development run of the same deck, read before the
figures were taken): `clk_out` swings rail to rail
with about 10 ps edges and a few tens of mV of overshoot; `ph0` rises slowly and falls fast and
reaches 0.65-0.68 V at the top; in the first few ps `ph0` is pushed above vdd by the code sources'
step through the fine cells (uic start), which the start-up window leaves out.

## Second attempt: the skewed first stage (run H10-buffer)

The first attempt (H5-buffer above) missed row duty_low at every corner: the ring node ph0 is
high about 45 % of the period at vdd/2 and the buffer, centred on an ideal input, passed it on.
The second attempt leaves the ring as it is (dco_stage, dco_cunit, dco_fcell unchanged) and moves
the buffer's first stage threshold to about 0.39 vdd (pmos RVT 2, nmos SLVT 2; stage 2 6/8), with
the DCO's dummies and the two bench stand-ins changed to the same devices.

Designed on a nominal development deck (benches/buffer.sp with mm = 0 at H5's codes, ph0 and
`n1` saved; not committed, under build/): ph0's duty at 0.30 / 0.35 / 0.40 / 0.45 / 0.50 vdd at
tt and 5 GHz is 56.6 / 53.5 / 50.5 / 47.4 / 44.3 %; over tt, ss, ff and the three bands, at 0.40
vdd it is 50.1-51.6 %, and the spread between bands and corners shrinks there (at vdd/2,
43.9-46.0 %), because the band whose ph0 rises slowest (ss, 3.75 GHz, the most coarse units on
ph0) is also the one whose duty moves most with the threshold. Candidates, clk_out's nominal duty
over the three corners and bands: pmos RVT 1 / nmos LVT 3 (the same 4 fins) 51.5-57.8 % (too
far, and the 1-fin pull-up slows `n1`'s rise); pmos SRAM 2 / nmos LVT 2 48.8-50.3 %; pmos RVT 2
/ nmos SLVT 2 with stage 2 at 6/7 49.8-51.4 %, at 6/8 49.4-51.1 % (kept: logic flavours only, and
the threshold tracks the corners, 0.394-0.397 vdd DC). Waveforms read (tt, 5 GHz; ss seed 1283):
ph0 rises in about 60 ps and falls in about 35 ps, reaching 0.63-0.68 V; `n1` switches with ph0
near 0.4 V rising; clk_out swings rail to rail with no glitch (10-90 % rise about 22 ps at ss).

Runs: `signoff sim signoff/lomvar.toml buffer --corner C [-D wires=2] --out
build/signoff/h10.buffer[.w2].C`, 2026-12-20, development session, 40 seeds each:

| figure | tt w1 | ss w1 | ff w1 | tt w2 | ss w2 | ff w2 |
|---|---|---|---|---|---|---|
| `duty_lo_pct` (row duty_low, >= 45) | 47.04 | 47.02 | 46.83 | 47.25 | 47.17 | 46.72 |
| `duty_hi_pct` (row duty_high, <= 55) | 53.26 | 54.14 | 52.63 | 53.44 | 54.39 | 52.59 |
| duty mean / sigma, 2.5 GHz | 50.45 / 0.93 | 51.14 / 1.00 | 49.86 / 0.86 | 50.31 / 0.93 | 51.24 / 1.05 | 50.06 / 0.84 |
| duty mean / sigma, 3.75 GHz | 50.06 / 0.94 | 50.44 / 1.14 | 49.52 / 0.90 | 50.21 / 0.98 | 50.60 / 1.14 | 49.39 / 0.89 |
| duty mean / sigma, 5.0 GHz | 50.08 / 1.01 | 50.72 / 1.10 | 49.97 / 0.89 | 50.39 / 1.02 | 50.87 / 1.06 | 49.49 / 0.91 |
| ph0's duty (mean), 2.5 / 3.75 / 5.0 GHz | 45.26 / 45.17 / 44.63 | 46.02 / 44.01 / 45.66 | 44.82 / 44.31 / 45.23 | 45.22 / 44.88 / 45.46 | 45.61 / 44.64 / 46.78 | 45.43 / 44.25 / 44.49 |
| codes (coarse, fine) | 28,34 / 14,49 / 7,48 | 14,25 / 5,59 / 1,44 | 52,54 / 29,56 / 18,37 | 24,42 / 12,45 / 6,38 | 12,20 / 4,55 / 0,55 | 46,37 / 25,63 / 15,53 |
| largest duty spread between a run's cycles | 0.008 % | 0.047 % | 0.015 % | 0.007 % | 0.042 % | 0.014 % |
| wall time, one core | 13 m 26 s | 13 m 45 s | 14 m 30 s | 13 m 13 s | 13 m 27 s | 12 m 57 s |

Both rows are met at every corner, at both wire loads. The duty sigma is about as before
(0.84-1.14 % against 0.86-1.16 %): the first stage is still 2/2 fins and the ring's own spread
is unchanged. Margins: 1.7-2.3 % to duty_low, 0.6-2.4 % to duty_high; the narrowest is ss at the
doubled wire (54.39 %), where the means sit 0.6-1.2 % above 50. ph0's own duty is as before (the
ring was not touched; its load moved from RVT to SLVT nmos gate), and so is the frequency spread.

DCO bench after the change (`signoff sim signoff/lomvar.toml dco --corner tt|ss|ff --out
build/signoff/h10.dco.CORNER`, 2026-12-20, development session), against the DCO design note
(section "Measured"; CI-1 / H-dco) in brackets:

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (row range_low, <= 2.5) | 1.307 (1.308) | 0.773 (0.774) | 2.141 (2.144) |
| fmax_ghz (row range_high, >= 5.0) | 8.235 (8.309) | 6.067 (6.122) | 11.00 (11.10) |
| overlap_min_pct (row band_overlap, >= 20) | 38.39 (38.3) | 36.08 (36.0) | 52.11 (52.1) |
| kfine_mhz | 7.20 (7.28) | 10.93 (11.13) | 5.45 (5.49) |
| fine_range_units | 1.80 (1.80) | 1.72 (1.73) | 2.18 (2.18) |

All three rows met at every corner; the SLVT gate on ph0, ph1 and ph2 lowers fmax by about 1 %
and K_fine by 0.7-1.8 %. Not run after the change: the model and loop benches (the stand-in in
benches/model_dco.sp moved with the buffer), the doubled-wire DCO bench.

## Design failures met (cause and fix)

1. Mismatch samples were all the same (sigma 0). Cause: ngspice keeps the first `.option seed` of a
   deck, and signoff's header carries `.option seed=1`, so a seed written after the header is ignored.
   Fix: the bench writes its seed before including the header.
2. Some mismatch samples failed the operating point ("timestep too small", node `n1`). Fix: the
   check starts with `uic` and a 100 ps supply ramp.
3. Nominal duty 50.5 % at 5 GHz with stage 2 at 6/6. Cause: the fixed first stage switches below
   vdd/2. Fix: stage 2 nmos 7 fins (50.0 % at tt, 49.8 % ss, 50.1 % ff).
4. Duty at `clk_out` about 42.5-45 % on the ring; row duty_low missed at every corner (H5-buffer:
   mean - 3 sigma 40.95 % at tt, 39.05 % at ss, 41.37 % at ff). Cause: the ring node itself runs
   43.9-46.0 % at vdd/2. In a
   three-stage ring a node is high for two stage falls and one stage rise and low for two rises
   and one fall; the NAND stage's rise takes about 1.7 times its fall (tt nominal, from ph0's
   rise: ph1 falls 0.12 T later, ph2 rises 0.21 T after that), so ph0's duty is about 45 %, and
   OBUF, centred on an ideal 50 % input, passes it on. Mismatch adds the ring's own spread: a
   duty sigma of 0.86-1.16 % against 0.24-0.64 % for OBUF alone. Fix (second attempt, run
   H10-buffer above): OBUF's first stage with an SLVT nmos, threshold about 0.39 vdd; both rows
   met at tt, ss and ff at both wire loads (wires = 1 and 2). Before it, in the first attempt: not made
   (the ring and OBUF were not the bench's files; no trim is allowed). Measured for it (tt nominal, 2.5 and
   5 GHz): the rising edges of ph0, ph2 and ph1 come 0, 0.330, 0.663 T (0, 0.327, 0.660 T)
   apart whatever the rise-to-fall ratio, so an output stage that rises with ph0 and falls at the
   midpoint of ph2's and ph1's rises (an interpolator into a set-reset stage) would sit at
   0.497 T (0.494 T). The other ways: a balanced ring stage (moves the DCO's range and K_fine),
   or a first OBUF stage whose threshold sits about 65 mV low (an estimate from ph0's slopes, not
   simulated; the ring's dummies must follow it).
5. The buffer bench ran over its 15 minutes (tt: signoff stopped it at 35 of 40 seeds). Cause:
   4.85 periods a run (start-up to 1.1 periods) at 1/204 of a period, and about one seed in five
   2-4 % fast (mismatch moves the frequency by a sigma of about 2 %), run again for 200 steps a
   cycle. Fix: 4.5 periods (three cycles from the first edge after 0.8 periods) at 1/210 of a
   period: no reruns; 13.5 minutes at tt and ss, 14.5 at ff, on a loaded machine.


## On the regulated supply (design review M4; runs B-2, B-3)

OBUF's ports are now `in out vreg vdd vss`: stage 1 runs on `vreg` with the ring that drives it,
stages 2-4 on `vdd`. The benches changed with it (development session, 2026-12-21):

- `benches/obuf_check.py` / `obuf_check.sp`: `vreg` from an ideal source at the header's `vref`
  (ramped with vdd over 100 ps), the ideal input swinging 0..vreg (35 ps rail to rail), duty at
  vdd/2 at `out`, delay from `in` at vref/2; `obuf_power_uw_5g` sums the vreg and vdd supplies.
- `benches/buffer.py` / `buffer.sp`: the DCO on `vreg` (ideal source at `vref`, held) and `vdd`;
  OBUF's stage 1 on the same `vreg`; ph0's own duty read at vref/2. Every figure name is kept.
  Two changes of method, both stated in the script's docstring:
  1. One whole cycle a seed after 0.8 periods of start-up (2.5 periods a run, was three cycles in
     4.5; since run OB-4 after 1.05 periods, 2.7 a run: the third attempt below). The DCO's 70 control drivers make a transient cost about 2.7 times as much as before
     (18 s against about 6.7 s, tt, a loaded machine): three cycles would take about 36 minutes a
     corner. On the regulated DCO (tt, seed 1009, all runs) clk_out's cycles from 0.67-0.96 periods
     in agreed with the later ones within 0.02 % of duty (within 0.005 % from 0.93 periods in); the
     nominal run still runs three cycles and prints their spread (0.0077 % at tt).
  2. The supply range's ends (design review M4), within about 1.2 times the bench's transients:
     vdd at 0.665 and 0.735 V besides the corner's own, with vreg held at vref. Nominal devices
     run at the three frequencies at every supply (one run), and the first 8 seeds also at
     5.0 GHz at each other supply, in the seed's own run (the same draw). At another supply the
     mean is the 40 seeds' mean at the corner's vdd plus the nominal shift, and sigma is the
     40 seeds' sigma plus the sample sigma of the 8 seeds' own shifts (an upper bound as long
     as the shift's spread at 2.5 and 3.75 GHz is no larger than at 5.0 GHz). These figures are
     derived from measured ones, not a 40-seed measurement at that supply. `duty_lo_pct` and
     `duty_hi_pct` are the worst over the supplies run; each supply's are printed
     (`duty_lo_v0665_pct`, `duty_hi_v0735_pct`, ...), with the nominal duty at each supply and
     frequency and the check seeds' shift (mean and sigma).

Run B-3: `signoff sim signoff/lomvar.toml obuf --corner tt --out /work/hx/benches/B3-obuf-tt`,
32 s (against H10-obuf in brackets):

| figure | tt |
|---|---|
| `obuf_duty_2g5_pct` | 52.55 (51.47) |
| `obuf_duty_5g_pct` | 55.10 (52.95) |
| `obuf_mm_duty_lo_pct` / `obuf_mm_duty_hi_pct` (20 seeds) | 51.59 / 57.01 (50.68 / 54.51) |
| mismatch sigma at 2.5 / 5.0 GHz | 0.32 / 0.64 % |
| `obuf_power_uw_5g` (vreg + vdd) | 80.58 (81.33) |
| `obuf_delay_ps` / `obuf_edge_ps` | 31.39 / 8.18 (30.52 / 8.18) |

Run B-2: `signoff sim signoff/lomvar.toml buffer --corner tt --out /work/hx/benches/B2-buffer-tt`,
25 min 22 s wall (ngspice 24 min 30 s; code search 75 s), beside one or two other simulations
of this session and other helpers' runs (load 6-10 on 8 cores):

| figure | vdd 0.665 V | vdd 0.700 V (measured, 40 seeds) | vdd 0.735 V |
|---|---|---|---|
| `duty_lo_*` (row duty_low, >= 45) | **45.20** (margin 0.2) | 46.03 | 46.50 |
| `duty_hi_*` (row duty_high, <= 55) | **56.17 (missed)** | **56.82 (missed)** | **57.61 (missed)** |
| nominal duty 2.5 / 3.75 / 5.0 GHz | 50.89 / 51.02 / 51.30 | 51.33 / 51.63 / 52.06 | 51.73 / 52.19 / 52.76 |
| check seeds' shift at 5.0 GHz, mean / sigma (8 seeds) | -0.770 / 0.035 | | +0.702 / 0.031 |
| nominal shift at 5.0 GHz | -0.760 | | +0.696 |

At 0.700 V, 40 seeds: duty mean / sigma 50.92 / 1.49 % (2.5 GHz), 51.08 / 1.68 % (3.75 GHz),
51.45 / 1.79 % (5.0 GHz); ph0's own duty (at vref/2) 44.50 / 43.77 / 45.13 %; codes (coarse,
fine) 31,39 / 16,48 / 8,60 at 2.4994 / 3.7508 / 4.9995 GHz nominal; frequency sigma over the
seeds 2.28-2.33 %. So `duty_lo_pct` = 45.20 (row duty_low met by 0.2 %) and `duty_hi_pct` =
57.61 (row duty_high missed at tt, at every supply).

Read before the figures were taken (nominal run, 5.0 GHz, all three supplies; seed 1009 at
2.5 GHz): ph0 swings 0..0.61 V, rising in about 60 ps and falling faster, as before but to vreg;
clk_out swings rail to rail (0..vdd) with about 20 mV of overshoot and no glitch; at the start
ph0 is pushed to 0.68 V by the code sources' step (uic), inside the start-up window.

What moved, against H10-buffer (tt, on vdd): the nominal duty is 1-2 % higher (51.3-52.1 % at
0.700 V against 50.1-50.5 %), it moves with vdd by about +2 % per 100 mV at 5.0 GHz (the check
seeds follow the nominal shift within 0.01 %, with a spread of 0.03 %), and the duty sigma grew
from 0.93-1.01 % to 1.49-1.79 %. The ring node's own duty spread is 0.75-0.77 % (from the seeds'
waveforms, 2.5 and 5.0 GHz, at vref/2), so most of the growth is OBUF on the ring's slow edges:
clk_out minus ph0's duty (at stage 1's threshold, about 0.39 vreg) has a sigma of 1.23 % at
2.5 GHz and 1.51 % at 5.0 GHz. On the ideal input OBUF's own sigma is 0.32-0.64 % as before
(B-3), and its nominal duty rose by 1-2 %: stage 2, on vdd, switches near vdd/2, above the middle
of n1's 0..vreg swing, so n1's rise (clk_out's fall) is seen later. This is the buffer's and the
ring's design, not the bench's (spice/obuf.sp and spice/dco_stage.sp are not this bench's
files); not run here: ss, ff, doubled wires.

## Third attempt: a wider, recentred first stage (runs OB-2 to OB-4)

After B-2 the duty rows were at risk on the regulated supply (B-2, tt: `duty_lo_pct` 45.20,
`duty_hi_pct` 57.61, sigma 1.5-1.8 %). Three things were found and changed (development session,
2026-12-21).

**B-2's sigma was partly an artefact.** The buffer bench's netlist includes the leaves from the
working tree, and every seed starts its own ngspice run, so a leaf edited during a run changes the
design between seeds. `spice/obuf.sp` changed at 21:50 (stage 2's nmos to LVT 10 fins) while B-2
ran (21:31-21:57): clk_out minus ph0's duty (at 0.39 vref, 5.0 GHz) averaged 1.99 % over the 25
seeds before and -0.05 % over the 15 after. A bench run's figures hold only if no leaf it includes
changed while it ran.

**The bench read an unsettled cycle.** With the fine bank that takes the inverted bit, clk_out's
first rise after the stopped start (0.80-0.85 periods in) is not settled: in OB-3's nominal run at
tt the cycle that starts there read 50.15 / 50.82 / 50.47 % at 2.5 / 3.75 / 5.0 GHz, the later
ones 50.78 / 51.26 / 50.79 %, and a seed's one cycle after 0.8 periods took that rise or not with
its frequency. `benches/buffer.py` now leaves out 1.05 periods and runs 2.7 periods a seed
(4.7 the nominal run); the nominal runs since repeat their three cycles within 0.006-0.010 %.
Its band search also accepts a target above band 0's fine 32 and below its fine 0 (band 0's upper
half), where 5.0 GHz lies at ss with doubled wires once the ring is loaded more (OB-4).

**Mismatch: stage 1 dominates OBUF's share.** A replay deck (development, in the run folder, not
committed): one settled cycle of ph0 from the nominal DCO + OBUF run, repeated as a PWL source into
one nominal and 20-30 mismatch copies of OBUF, each into 20 fF, at 0.665 / 0.700 / 0.735 V; it
reproduces the full deck's nominal duty within 0.01 %. Run OB-2 (tt, 5 GHz band, 30 copies):
OBUF's own duty sigma 0.82 % with the 2/2 first stage, 0.78 % with mismatch on stage 1 alone,
0.21 % on stage 2 alone. Stage 1 (2 fins a device, 14 mV) sits on ph0's slow edges: about 10 mV of
threshold spread times ph0's 0.18 ps/mV (rise and fall together) is about 1.8 ps, 0.8 % of a 5 GHz
period. 4/4: 0.54-0.62 %, 6/6: 0.47-0.49 %. The ring's own share (ph0's duty at vref/2 or 0.4
vref, 0.73-0.79 % over 40 seeds) is not OBUF's.

Candidates, OB-2 replay on the ring loaded by a 4/4 stage (tt, 4.81 / 2.45 GHz), nominal duty at
0.665 / 0.735 V, and OBUF's sigma at 0.700 V (30 copies, the same draws):

| stage 1 (p RVT / n SLVT) | stage 2 (p RVT / n LVT) | 4.81 GHz | 2.45 GHz | sigma |
|---|---|---|---|---|
| 4 / 4 | 6 / 14 | 50.20 / 51.32 | 50.35 / 50.99 | 0.65 |
| 4 / 3 | 6 / 14 | 48.64 / 49.80 | 49.12 / 49.79 | |
| 4 / 4 | 6 / 18 | 49.47 / 50.62 | 49.88 / 50.54 | |
| 5 / 4 | 6 / 14 | 49.18 / 50.26 | 49.56 / 50.18 | 0.61 |
| 4 / 3 | 6 / 12 | 49.14 / 50.29 | 49.43 / 50.09 | 0.70 |
| 5 / 4 | 6 (LVT pmos) / 14 | 50.28 / 51.13 | | |
| 5 / 4 | 9 / 20 | 49.64 / 50.65 | | |
| 5 / 4, stage 2 on vreg (6 / 6 SLVT), stage 3 restores (18 / 24 LVT) | | 51.29 / 50.24 | 50.70 / 50.16 | |

The vdd sensitivity (about +1.1 points over 0.665-0.735 V at 5 GHz) comes from stage 2's two
drives: its pmos's gate swings to vdd, its nmos's to vreg, so n2's rise speeds up with vdd and its
fall slows. A wider or stronger nmos does not change it, a larger stage 2 barely, an LVT pmos cuts
it by a fifth (and leaks with its gate at vreg); moving the restore to stage 3 only flips its sign.
It stays.

Kept: stage 1 pmos RVT 5, nmos SLVT 4 (the wider stage; one pmos fin more than nmos raises the
threshold a little, -1.0 point at 5 GHz); stage 2 pmos RVT 6, nmos LVT 14; stages 3-4 as before.
`spice/dco_dummy.sp` carries the same stage 1, and 1.1 fF (stage 2's 20 fins) on its output.

Nominal DCO + OBUF (buffer.sp's deck, mm = 0, tt, codes 6,37 / 13,53 / 28,47), 2/2 against 4/4
first stage: 5.006 / 3.751 / 2.500 GHz against 4.813 / 3.641 / 2.450 GHz at the same codes (-3.9 /
-2.9 / -2.0 %); n1's 20-80 % edges 19.6 / 12.2 ps against 14.8 / 9.5 ps (5 GHz band). The ring
loaded more runs slower at every code: at ss with doubled wires (vdd 0.665 V, vreg 0.614 V) band 0
gives 5.584 GHz at fine 0 and 5.163 at fine 32 with the 2/2 stage, 5.231 and 4.860 with the 5/4
stage (-6.3 %; at ss, wires = 1, 4/4: 5.512 against 5.820 GHz at code 0, 0).

Run OB-3 (the 4/4, 6/14 buffer; `signoff sim ... buffer --corner tt|ss --out /work/hx/obuf/OB3-*`):
stopped at 19 (tt) and 17 (ss) seeds once the unsettled cycle was found. Re-read at 1.05 periods
(the bench's own `duty_of`, stored waveforms): tt means 51.14 / 51.61 / 51.14 %, sigma 0.84 / 0.86
/ 0.96 % (19 seeds), about 1 point above the middle; hence the 5/4 stage.

Run OB-4 (the kept design; `signoff sim signoff/lomvar.toml buffer --corner C [-D wires=2] --out
/work/hx/obuf/OB4[b]-buffer-C[-w2]`, 40 seeds, development session, beside two other simulations
of this session and other helpers' runs):

| figure | tt | ss | ff | ss, wires = 2 |
|---|---|---|---|---|
| `duty_lo_pct` (row duty_low, >= 45) | 45.53 | 45.49 | 46.11 | **44.89 (missed)** |
| where | 0.665 V, 5.0 GHz | 0.665 V, 3.75 GHz | 0.665 V, 2.5 GHz | 0.665 V, 5.0 GHz |
| `duty_hi_pct` (row duty_high, <= 55) | 53.78 | 53.83 | 53.75 | 53.70 |
| where | 0.735 V, 3.75 GHz | 0.735 V, 2.5 GHz | 0.735 V, 5.0 GHz | 0.735 V, 2.5 GHz |
| duty mean / sigma, 2.5 GHz (corner's vdd) | 49.98 / 1.00 | 49.92 / 1.02 | 49.68 / 0.99 | 49.58 / 1.06 |
| duty mean / sigma, 3.75 GHz | 50.27 / 1.02 | 48.98 / 1.16 | 50.19 / 1.01 | 48.65 / 1.12 |
| duty mean / sigma, 5.0 GHz | 49.53 / 1.11 | 48.97 / 1.05 | 50.64 / 1.04 | 48.09 / 1.06 |
| nominal duty, corner's vdd, 2.5 / 3.75 / 5.0 GHz | 49.84 / 50.13 / 49.37 | 49.79 / 48.82 / 48.85 | 49.53 / 50.06 / 50.49 | 49.43 / 48.51 / 47.96 |
| check seeds' shift at 5.0 GHz (8 seeds; mean / sigma) | -0.61 / 0.016 (0.665 V), +0.53 / 0.013 (0.735 V) | +1.29 / 0.040 (0.735 V) | -0.93 / 0.021 (0.665 V) | +1.42 / 0.041 (0.735 V) |
| ph0's duty at vref/2 (mean) | 46.24 / 47.35 / 46.74 | 47.17 / 46.36 / 49.35 | 45.49 / 46.26 / 47.42 | 46.59 / 46.88 / 48.69 |
| codes (coarse, fine) | 27,44 / 12,49 / 5,34 | 14,54 / 5,41 / 0,35 | 49,37 / 25,46 / 13,49 | 12,51 / 4,38 / 0,19 |
| nominal run's three cycles agree within | 0.006 % | 0.007 % | 0.010 % | 0.007 % |
| wall time (ngspice) | 15 m 42 s (15 m 40 s) | 15 m 25 s (15 m 21 s) | 12 m 50 s (12 m 48 s) | 14 m 16 s (14 m 12 s) |

(The ss wires = 2 run is OB-4b: the first, OB-4 at ss wires = 2, stopped in the band search, whose
range ended at band 0's fine 32, 4.86 GHz; it is fixed as above.) Spread decomposed from the 40
seeds' waveforms: the ring node's own duty (at 0.4 vref) has a sigma of 0.73-0.80 % at every corner
and band, OBUF's share (clk_out minus that) 0.62-0.84 %; they add in quadrature to 0.99-1.16 %.
Read before the figures were taken (the nominal runs of tt and of ss with doubled wires, 2.5 and
5.0 GHz): ph0 swings 0..0.58-0.60 V, 20-80 % rise / fall 42 / 29 ps at tt and 5.0 GHz (73 / 56 ps at
2.5 GHz; 40 / 26 and 82 / 62 ps at ss, wires = 2); clk_out swings rail to rail with 13-25 mV of
overshoot, 20-80 % edges 7-8 ps at tt and 11-14 ps at ss, one edge of each polarity a cycle.

The spread over corners is larger at 5.0 GHz than at the lower bands: at ss with doubled wires the
band is 0 and the fine code 19 (ph0's edges are the ring's fastest there, and OBUF's fixed delays a
larger share of the period), at ff band 13. The worst mean - 3 sigma (all at 0.665 V) was 0.1-1.1
points above row duty_low and 0.1 under it at ss with doubled wires, the worst mean + 3 sigma (at
0.735 V) 1.2-1.3 points under row duty_high, so stage 2's nmos went from 14 to 12 fins (run OB-5 below): +0.49 / +0.37 / +0.27 points at 5.0 / 3.75 / 2.5 GHz nominal (tt,
OB-4's own ph0 replayed: the replay gives the bench's nominal 48.76 / 49.91 / 50.54 / 50.14 %
within 0.01 %).

Run OB-5 (stage 2's nmos 12 fins, tt and ss with doubled wires) was stopped after 4 and 6 seeds:
`spice/dco_stage.sp` (the ring 5/3 as wide as the first cut) and `spice/dco_cunit.sp` (coarse unit
1.0 fF) changed in the working tree at 23:31:42 while it ran. Its nominal runs (before the change)
moved as the replay said: 49.77 / 48.97 / 48.54 % at ss with doubled wires, 0.665 V (OB-4b 49.43 /
48.51 / 47.96), 50.12 / 50.50 / 49.84 % at tt, 0.700 V (OB-4 49.84 / 50.13 / 49.37).

Run OB-6: the present tree (OBUF 5/4, 6/12, 18/18, 54/54; the ring 10/20/5 fins, coarse unit
1.0 fF), `signoff sim signoff/lomvar.toml buffer --corner tt --out /work/hx/obuf/OB6-buffer-tt`
and `... --corner ss -D wires=2 --out /work/hx/obuf/OB6-buffer-ss-w2`, 40 seeds, side by side
with two other helpers' runs:

| figure | tt | ss, wires = 2 |
|---|---|---|
| `duty_lo_pct` (row duty_low, >= 45) | 46.17 (0.665 V, 3.75 GHz) | 45.07 (0.665 V, 3.75 GHz) |
| `duty_hi_pct` (row duty_high, <= 55) | 53.79 (0.735 V, 5.0 GHz) | 53.76 (0.735 V, 5.0 GHz) |
| duty mean / sigma, 2.5 / 3.75 / 5.0 GHz (corner's vdd) | 49.97 / 0.98, 49.77 / 1.03, 50.29 / 0.99 | 49.02 / 1.09, 48.46 / 1.13, 49.26 / 0.99 |
| nominal duty, corner's vdd | 49.80 / 49.64 / 50.15 | 48.87 / 48.28 / 49.15 |
| check seeds' shift at 5.0 GHz (mean / sigma) | -0.58 / 0.014 (0.665 V), +0.51 / 0.011 (0.735 V) | +1.39 / 0.041 (0.735 V) |
| ph0's duty at vref/2 (mean) | 45.38 / 45.54 / 48.51 | 44.77 / 45.68 / 49.74 |
| codes (coarse, fine) | 31,54 / 16,50 / 8,54 | 16,34 / 7,39 / 2,45 |
| nominal run's three cycles agree within | 0.035 % | 0.066 % |
| wall time (ngspice) | 17 m 57 s (17 m 53 s) | 16 m 10 s (16 m 6 s) |

Both rows are met at both; the narrowest is duty_low at ss with doubled wires, 0.07 points. The
wider ring moved the lower bands' duty down (ph0 at 2.5 and 3.75 GHz, tt: 45.4 / 45.5 % against
46.2 / 47.3 %), and 5.0 GHz up: the low end is now 3.75 GHz, the high end 5.0 GHz. The nominal
run's cycles agree less closely than on the narrower ring (0.035-0.066 % against 0.006-0.010 %),
still small against the sigma. Not run on the present tree: ss and ff at wires = 1, tt and ff at
wires = 2 (OB-4 ran ss and ff on the narrower ring: 45.49 / 53.83 and 46.11 / 53.75).

## Fourth bench method: one transient a seed (runs O-1, D-1 to D-8, N-1 to N-4)

Why: in run R-5 (clean-clone CI, two sign-off runs side by side) the buffer bench took 17.5 /
13.4 / 17.3 minutes at tt / ss / ff against the plan's 6 minutes a corner as CI runs it (about
1.3-1.6 times a bench alone), so about 3.5 minutes a corner alone was the target (development
session, 2026-12-22). What stays: the 40 named seeds, the three frequencies, the duty at the other
supplies as derived before (40 seeds at the corner's vdd, nominal shift, check seeds' spread),
every figure and its name.

**Where the time went (run O-1 and R-5's logs).** Run O-1, the bench as it stood, tt, on this
machine (load about 3 from other helpers): code search 29 s, nominal run (nine transients of 4.7
periods) 67 s, the 8 check seeds 22-27 s each (five transients), the other seeds 12-14 s (three);
it was stopped at seed 25 of 40 (the deck was replaced in the working tree while it ran: my
error, the failure OB-2 describes again; the 24 seeds it read agree with R-5's to the last digit).
Projected: about 12.0 minutes alone. R-5's tt logs hold 88,600 accepted time points (79,600 seeds,
9,000 nominal). A point costs about 7.4 ms (load about 3): 3.1 Newton iterations a point, 93 % of
the time in the device loads (about 470 BSIM-CMG devices through OSDI, most of them the DCO's
static drivers and banks); loosening reltol to 3e-3 and vntol to 1e-5 cut the iterations by 2 %
only (D-4), and starting ngspice costs about 0.03 s. So the time is the number of time points,
and the only way down is fewer of them.

**Accuracy against the step (runs D-1, D-2, tt, nominal, the earlier deck's codes, 4.7 periods,
the earlier bench's 1/210 of a period as the reference):**

| step | 2.5 GHz | 3.75 GHz | 5.0 GHz |
|---|---|---|---|
| 1/210 of a period (reference), duty of cycles 1 / 2 / 3 | 49.824 / 49.792 / 49.795 | 49.649 / 49.635 / 49.634 | 50.149 / 50.149 / 50.149 |
| 1/100 | -0.046 (4.0 ps) | -0.002..+0.010 (2.7 ps) | -0.009..-0.005 (2.0 ps) |
| 1/60 | -0.15..+0.08 | -0.09 | +0.07..+0.08 |
| 1/40 | -0.33..-0.03 | -0.2..+0.17 | +0.02..+0.07 |
| trtol = 1, largest step 1/50 (ngspice's own step control) | -0.15..+0.22 | -0.03..+0.08 | +0.01..+0.04 |

The error follows the absolute step on OBUF's 7-14 ps edges, not the period, so one step of 2.5 ps
serves every frequency (1/160, 1/107 and 1/80 of a period); 3 ps (D-8, tt, seeds 1009 and 1051)
read the check seeds' shift with a sample sigma of 0.10 % against 0.01 % (step noise), and was
dropped. Letting ngspice choose its steps (trtol) was worse at every setting tried.

**The deck (benches/buffer.sp) and what it reads.** One transient a seed: 5.0 GHz from rest, the
cycle from clk_out's first edge after 1.05 periods (the earlier bench's own cycle); then, for the
first 8 seeds, vdd steps (through a 5 ps RC) to each other supply right after that cycle's last
edge and the next whole cycle is read from the first edge 80 ps on; then the codes switch to
3.75 GHz, and later to 2.5 GHz, each right after the previous cycle's last edge (the deck stops
the transient at clk_out's crossings, `stop when` and `resume`, and alters the code sources while it
is stopped), and the cycle read starts at the first edge 0.75 periods after the switch. After a
code switch the next edge, about 0.4 periods on, starts a cycle that is not settled (0.1-1.1
points off, D-6, D-7: a switch through the DCO's drivers takes a good part of a period); the
edge about 0.9 periods on starts one that agrees with the later cycles within 0.02 points (the
nominal, tt: 49.638 against 49.623-49.636 at 3.75 GHz, 49.799 against 49.789-49.796 at 2.5 GHz).
The nominal run is one transient as well, with NOM_CYCLES = 3 cycles a frequency, and reads the
other supplies on two more OBUFs (on vdd sources of their own, each into 20 fF) driven by an
ideal copy of ph0, over the same cycles: ph0's own duty moved by at most 0.004 % between 0.665 and
0.735 V in the earlier bench, where each supply was a transient of its own, and the copies gave
its nominal duty within 0.006 points at the earlier deck's step (D-1; within 0.025 at 2.5 ps).
The deck instantiates the DCO and OBUF first and in the same order as before, so every seed draws
the same devices as in R-5 (each device its own agauss from the seed's `.option seed`, which comes
before the header's): one seed is still one named, repeatable chip, one transient a seed, one
ngspice at a time.

Waveforms read (seed 1009 of run D-7, a two-seed development run of the committed deck, tt, with
the two check segments): 975 points, the step 2.5 ps but at the stops; clk_out swings rail to rail at each
segment's vdd (-19 mV to 0.721 / 0.687 / 0.758 V at 0.700 / 0.665 / 0.735 V), 20-80 % edges 6-10
ps; ph0 0..0.60 V, 20-80 % rise 34 / 51-54 / 73 ps at 5.0 / 3.75 / 2.5 GHz; one edge of each
polarity a half cycle, no glitch at the vdd steps or the code switches; the first counted edge
after a vdd step 101 ps after it, after a code switch 0.9 periods after it.

**Same seeds, old against new (tt: R-5 against N-1, per seed).** New minus old, over the 40
seeds: 2.5 GHz -0.041 mean (-0.095..-0.008); 3.75 GHz -0.016 (-0.036..+0.013); 5.0 GHz -0.006
(-0.030..+0.022); the check seeds at 5.0 GHz, 0.665 V +0.004 (-0.020..+0.030), 0.735 V -0.007
(-0.033..+0.004). At 5.0 GHz both read the same cycle, so that spread is the step's. At 3.75 and
2.5 GHz the new bench reads a settled cycle where the earlier one read the first cycle from rest,
which was high (2.5 GHz, nominal: 49.824 against 49.792); the new figure is the one a running
chip shows. Stated accuracy of a duty: within 0.04 points of the 1/210-step figure of the same
cycle; the step's noise adds about 0.015 % to the check seeds' shift sigma (0.020 / 0.021 %
against 0.014 / 0.011 % at tt), which `duty_hi`/`duty_lo` at the other supplies carry three times
(+0.02 to +0.03 points of width, on the safe side).

**Runs N-1 to N-4** (the committed bench, c64d4d5: `signoff sim signoff/lomvar.toml buffer
--corner tt|ss|ff [-D wires=2] --out build/signoff/N[1].buffer.CORNER[-w2]`, development session
2026-12-22, each alone among my runs but beside four to eight other helpers' ngspice processes,
load 7-10 on 8 cores), against R-5 (clean-clone CI, the earlier bench, the same 40 seeds):

| figure | tt R-5 / N-1 | ss R-5 / N-2 | ff R-5 / N-3 | ss, wires = 2: R-5 / N-4 |
|---|---|---|---|---|
| `duty_lo_pct` (row duty_low, >= 45) | 46.169 / 46.147 | 45.462 / 45.463 | 46.128 / 45.827 | 45.075 / 45.076 |
| `duty_hi_pct` (row duty_high, <= 55) | 53.795 / 53.810 | 53.342 / 53.349 | 53.039 / 53.050 | 53.759 / 53.789 |
| duty mean / sigma, 2.5 GHz | 49.966 / 0.980 ; 49.925 / 0.966 | 49.327 / 1.045 ; 49.288 / 1.025 | 49.640 / 0.975 ; 49.599 / 0.937 | 49.023 / 1.085 ; 49.023 / 1.075 |
| duty mean / sigma, 3.75 GHz | 49.767 / 1.030 ; 49.752 / 1.026 | 49.129 / 1.017 ; 49.160 / 1.011 | 50.166 / 0.952 ; 50.145 / 0.938 | 48.463 / 1.130 ; 48.441 / 1.122 |
| duty mean / sigma, 5.0 GHz | 50.288 / 0.987 ; 50.283 / 0.987 | 48.627 / 1.055 ; 48.627 / 1.055 | 50.079 / 0.987 ; 50.061 / 0.996 | 49.263 / 0.992 ; 49.268 / 0.992 |
| check seeds' shift, mean / sigma | 0.665 V: -0.584 / 0.014 ; -0.576 / 0.020; 0.735 V: +0.510 / 0.011 ; +0.506 / 0.021 | 0.735 V: +1.308 / 0.039 ; +1.313 / 0.044 | 0.665 V: -0.929 / 0.019 ; -0.893 / 0.083 | 0.735 V: +1.394 / 0.041 ; +1.401 / 0.041 |
| per seed, new - old, 5.0 GHz: mean (range) | -0.006 (-0.030..+0.022) | +0.000 (-0.008..+0.011) | -0.018 (-0.099..+0.077) | +0.005 (-0.006..+0.016) |
| per seed, 3.75 GHz | -0.016 (-0.036..+0.013) | +0.031 (-0.034..+0.069) | -0.021 (-0.075..+0.021) | -0.022 (-0.073..+0.003) |
| per seed, 2.5 GHz | -0.041 (-0.095..-0.008) | -0.040 (-0.121..+0.013) | -0.041 (-0.166..+0.607) | -0.001 (-0.168..+0.108) |
| nominal run's three cycles agree within | 0.035 ; 0.015 % | 0.050 ; 0.045 % | 0.060 ; 0.041 % | 0.066 ; 0.076 % |
| accepted time points (seeds + nominal) | 88,600 ; 32,400 | 80,800 ; 31,100 | 81,000 ; 31,400 | 81,200 ; 30,900 |
| wall time | 17.5 min (R-5, CI); 12.0 min projected alone (O-1) ; **7 m 38 s** | 13.4 min ; **6 m 54 s** | 17.3 min ; **7 m 24 s** | 17.5 min ; **6 m 3 s** |

Both rows are met at every corner run, as in R-5; the narrowest is still duty_low at ss with
doubled wires (45.076). At 5.0 GHz, the one frequency both benches read on the same cycle, the
seeds agree within 0.03 points at tt and ss; at 3.75 and 2.5 GHz the spread is the earlier bench's
unsettled first cycle from rest (its nominal runs' cycles differed by up to 0.066 points), not the
step: at ff seed 1031 read 48.18 % at 2.5 GHz in R-5 against 49.32 / 49.32 at the other two
frequencies, and 48.79 now, in line with the seed's other frequencies (it alone moves ff's 2.5 GHz
sigma from 0.975 to 0.937). At ff the 2.5 ps step is too coarse for OBUF's 5 ps edges: 5.0 GHz
within 0.1 points, and the check seeds' shift sigma 0.083 % against 0.019 %, three times of which
widens the 0.665 V figures by about 0.19 points (`duty_lo_pct` 45.83 against 46.13): on the safe
side, but a loss of margin that is the bench's, not the design's.

**Time.** The bench now runs about 2.7 times fewer time points (30,900-32,400 a corner against
80,800-88,600) and took 1.9-2.9 times less wall time than R-5 did in CI (not the same load). On this machine the runs took 6.0-7.6
minutes at load 7-10; the cost of a time point moved with the load (about 7.4 ms at load 3 in O-1,
12.9 ms at load 8 in N-1), so alone at load 3 a corner would take about 32,000 x 7.4 ms + 30-40 s
of code search, about 4.5 minutes. **Not reached: the target of 3.5 minutes a corner alone** (and
so, at 1.3-1.6 times in CI, the plan's 6 minutes is at risk: about 6-7 minutes). What the time is
made of, a seed: 5.0 GHz from rest to the end of its cycle about 2.3 periods (0.46 ns), 3.75 and
2.5 GHz about 1.9 periods each after their switches (0.5 and 0.75 ns: 0.9 periods to a settled
edge and a whole cycle), 680-700 points at 2.5 ps; the check seeds' two supplies about 1.5
periods each more. The step cannot grow (3 ps doubled the step noise, D-8) and ngspice's own step
control was worse (D-2). Left to try, not done: switch the codes at ph0's edge instead of
clk_out's (about 35 ps a switch earlier, about 5 %); a code search without the band-63 point
(about 5 s); a finer step for the check seeds only (fixes ff's shift sigma, +20 % time).
