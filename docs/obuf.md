# OBUF: the output buffer

`spice/obuf.sp`, a leaf; ports `in out vdd vss`. It takes the ring node `ph0` and drives the 20 fF
clock load.

## Structure and sizes

Four RVT inverters (non-inverting overall), p/n fins: 2/2, 6/7, 18/18, 54/54.

- Stage 1 is fixed by the plan at nfin 2/2: the DCO loads its other ring nodes with equal dummies,
  so the ring stays symmetric.
- Gate capacitance is about 0.055 fF a fin at tt (Miller included, measured), so 20 fF is about
  360 fin-loads: an effort of about 90 from stage 1's 4 fins, about 3 a stage over four stages.
  Every internal edge stays near 10 ps and the output edge is sharp (8 ps 20-80 % at tt).
- pmos and nmos are about equal per fin on this kit, so stages are p = n, but for stage 2: the
  fixed first stage switches a little below vdd/2 on a 35 ps input edge, which made the output's
  high phase about 1 ps long (50.5 % at 5 GHz with 6/6). One more nmos fin in stage 2 brings the
  duty back to 50.0 % (a fixed size; no trim at run time).
- The later stages are large, so the duty spread under mismatch comes almost all from the fixed
  first stage (2 fins: 14 mV sigma a device).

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
| duty at 2.5 GHz, nominal (`obuf_duty_2g5_pct`) | 49.98 % | 49.88 % | 50.06 % |
| duty at 5.0 GHz, nominal (`obuf_duty_5g_pct`) | 49.97 % | 49.75 % | 50.12 % |
| duty, mean - 3 sigma, worst of 2.5 and 5.0 GHz, 20 seeds (`obuf_mm_duty_lo_pct`) | 48.38 % | 47.80 % | 48.72 % |
| duty, mean + 3 sigma (`obuf_mm_duty_hi_pct`) | 51.51 % | 51.63 % | 51.50 % |
| power at 5.0 GHz with 20 fF (`obuf_power_uw_5g`) | 80.98 uW | 77.70 uW | 85.39 uW |
| in rising to out rising (`obuf_delay_ps`) | 36.44 ps | 48.45 ps | 28.24 ps |
| out 20-80 % rise (`obuf_edge_ps`) | 8.17 ps | 14.12 ps | 4.85 ps |

Duty sigma under mismatch: 0.26 % at 2.5 GHz and 0.52 % at 5.0 GHz at tt (0.32 / 0.64 % at ss,
0.24 / 0.46 % at ff): about 1 ps of edge spread whatever the frequency. The plan's target,
50 +- 3 % as mean +- 3 sigma, holds at every corner here with 1.2 to 2.2 % to spare.

The plain deck's reruns (`signoff sim signoff/lomvar.toml obuf --corner tt|ss|ff`, 2026-12-20,
development session) give every figure of this table again to its printed digits.

This is the buffer alone on an ideal input. The specification's duty rows are judged on the buffer
bench below: the ring node's own duty and edge shape there add to these figures. Not run here:
3.75 GHz, a real ring waveform, doubled wire load.

## Buffer bench: DCO + OBUF (rows duty_low, duty_high)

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
   duty sigma of 0.86-1.16 % against 0.24-0.64 % for OBUF alone. Fix: not made here (the ring
   and OBUF are not the bench's files; no trim is allowed). Measured for it (tt nominal, 2.5 and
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

