# DCO: design note (first cut)

The DCO is `spice/dco.sp`, a level of nine leaves: `dco_stage` (ring stage), `dco_cunit` (coarse
unit), `dco_fcell` (fine cell on ph1 and ph2), `dco_fcell0` (fine cell on ph0), `dco_fload` (a
fixed load on ph0), `dco_cbuf` (the `ckd` buffer), `dco_dummy` (the dummy of the output buffer's
first stage), `dco_drv` (the driver of en and a coarse bit on vreg) and `dco_fdrv` (the driver of a
fine bit). Ports:
`en c0..c5 f0..f62 ph0 ckd vreg vdd vss`. The ring, both banks, the dummies, ckd's first stage and
the 70 drivers run from `vreg`, the regulator's output; `vdd` feeds only the second stages of
ckd's buffer and the dummy buffers (design review M1, M4). A higher code adds load and lowers the
frequency (design review R1). The sections below up to "Doubled wire load" describe the first cut
on vdd; the regulated DCO's bench and runs are in "On the regulated supply" at the end.

## Structure

- Ring: three `dco_stage` NAND stages, ph2 -> ph0 -> ph1 -> ph2. Stage 0 takes `en`, the other two
  take vdd, so the three stages are the same circuit; `en` low holds ph0 high and stops the ring.
- Equal node loads: ph0 carries `dco_cbuf` here and the output buffer's first stage (8/8 fins, pmos RVT and nmos SLVT)
  outside; ph1 and ph2 each carry a `dco_dummy` (that inverter, with 2.04 fF standing for the
  buffer's second stage) and a dummy `dco_cbuf` whose output carries 2 fF like `ckd`.
- Coarse bank (R5): bit k is 2^k `dco_cunit` cells, each with its own switch and net. Units are
  dealt to ph0, ph1, ph2 in turn over the whole bank: 21 a node, each bit within one unit of even.
- Fine bank: 63 cells, cell i on node i mod 3, 21 a node: `dco_fcell` on ph1 and ph2,
  `dco_fcell0` on ph0, with `dco_fload` beside them (section "ph0's fine cells" at the end).

## Sizes and why

`benches/tables/dco_sweep.py` sweeps at tt, ss and ff (2 min on one core): (1) a three-stage ring
of the candidate stage (RVT and LVT, input nmos 4-10 fins, pmos half, foot twice) against an ideal
load of 2-20 fF a node (`dco_stage.csv`); (2) the equivalent ring-node capacitance of each candidate
load, from the period shift it causes in a reference ring calibrated by an ideal 100 aF a node
(`dco_loads.csv`): pmos and nmos varactors (RVT/LVT/SLVT, source and drain at 0 or vdd), coarse
units of 1 and 2 fF behind RVT/LVT/SLVT switches, the dummy load. `tools/dco_size` (C++) models the
ring period as the table's T(C) with the banks added, sets the unit capacitor so that the fine
bank spans 1.8 coarse units, and ranks every stage, switch and fine cell by its margins to the
plan's targets (f(0,0) >= 5.5 GHz at ss, f(63,63) <= 2.25 GHz at ff, fine range >= 1.5 units at
ss, K_fine 6-8 MHz/LSB near 5 GHz at tt). `benches/tables/dco_calib.csv` feeds back what the full
DCO measured (failures 3 and 4 below).

```
cmake -S tools -B build/tools && cmake --build build/tools
build/tools/dco_size/dco_size benches/tables --eval rvt,6,slvt2,prvtx2-nlvt
```

| part | size | reason |
|---|---|---|
| stage | RVT; pmos 3 fins; input nmos 6 over a 12-fin enable foot; 1-fin enable pmos | the tool's stage: f(0,0) 6.0 GHz at ss by the model (6.12 measured); RVT spreads least over corners and gives the most gate area for the drive (flicker, R8); the foot starves the stage lightly |
| coarse unit | 0.77 fF behind a 2-fin SLVT nmos at the ring node | the switch at the node leaves 22 aF when off; 2 SLVT fins pass 0.98 of a 1 fF unit at 4 GHz (a 1-fin LVT 0.69), so the unit weighs nearly the same at every frequency (failure 3); 0.77 fF is the tool's value for 1.8 fine-bank units in the middle of the band with the measured correction |
| fine cell | pmos RVT 2 fins + nmos LVT 1 fin, gates on the node, source and drain on the code bit | f high inverts the pmos (+53 aF) and keeps the nmos from inverting (-21 aF): net 31.6 aF at tt, 30.0 at ss, 37.0 at ff. A lone pmos loses 22 % of its range in coarse units at ss; the pair keeps most of it (1.73 units measured at ss against 1.80 at tt) |
| ckd buffer | RVT 2/2 then 6/6 | the first stage equals the output buffer's on ph0; fan-out 3 into the stage that drives 2 fF |

The tool, with the measured correction, now ranks first the same stage, switch and rule with an
SLVT nmos in the fine cell and 0.64 fF units (model: K 7.8 MHz/LSB, against 9.2 for the built
pRVT x2 + nLVT). The built cell was measured at every corner and its K is 7.3 MHz/LSB at tt
(the model overstates K by a quarter), so it stays; the tool's pick is not measured.

Noise (R8): no stacked gates (failure 1); the 12-fin foot starves each stage lightly. The
phase-noise work is later.

## Measured (benches/dco.py, signoff command bench)

The bench's deck is `benches/dco.sp`, a plain ngspice deck: the level with its code sources, ph0
loaded by the cell dco_dummy (the output buffer's first stage, pmos RVT and nmos SLVT 2/2, with the 0.77 fF of the second
stage it drives), ckd by 2 fF x cscale, and a `.control` loop that sets the codes with `alter`,
runs one transient a point and prints `dcopt K TPER IAVG TEND`. It includes `dco_points.inc`,
which `benches/dco_meas.py` writes (corner header, leaves, numerical variant, the points' codes,
steps and run lengths); a designer can write that file by hand and run
`ngspice -b benches/dco.sp` in its folder. `benches/dco.py` chooses the points and reads the
results; `benches/dco_meas.py` runs one point a run (the step and run length of each come from
the points already measured) and retries a run that ngspice aborts under the next numerical
variant.

(The bench now steps the code through many points in one transient: section "The bench in
stepped runs" at the end. The paragraphs below describe the first cut's bench.)

`signoff sim signoff/lomvar.toml dco --corner CORNER`; each run: 153 transients of the whole level
(every coarse code at fine 0 and 63, fine 0, 8, ..., 56, 63 at the bands nearest 2.5, 3.75 and
5.0 GHz, +-5 C and +-1 % vdd at the 5 GHz band), trap, 50 steps a cycle, the mean of 3 periods
after 2 cycles of start-up. The table below is from the first cut's bench (the same circuit and
measurement written by a deck writer; CI-1 for the three rows, H-dco for the rest); the plain
deck's reruns are in the section after it.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| fmin_ghz (code 63, fine 63) | 1.308 | 0.774 | 2.144 | <= 2.5 (row range_low); plan 2.25 at ff |
| fmax_ghz (code 0, fine 0) | 8.309 | 6.122 | 11.10 | >= 5.0 (row range_high); plan 5.5 at ss |
| overlap_min_pct | 38.3 | 36.0 | 52.1 | >= 20 (row band_overlap); plan 30 |
| step_7_8_pct | 4.91 | 5.71 | 4.20 | |
| step_15_16_pct | 3.56 | 3.99 | 3.15 | |
| step_31_32_pct | 2.34 | 2.53 | 2.13 | |
| kfine_mhz (band nearest 5 GHz, fine 24..40) | 7.28 | 11.13 | 5.49 | plan 6-8 at tt |
| fine_range_units (same band) | 1.80 | 1.73 | 2.18 | plan 1.8 at tt, >= 1.5 at ss |
| dfdt_ppm_c | -1113 | -382 | -1583 | |
| dfdv_pct_pct | 1.58 | 1.58 | 1.41 | |
| power_mw_5g (DCO with ckd buffer and dummies, 2 fF on ckd; ss, ff: with the stand-in) | 0.071 | 0.055 | 0.102 | plan <= 4 |
| wall time on one core | 5 min 14 s | 5 min 12 s | 5 min 00 s | <= 6 min |

Plain-deck reruns (run H5-dco: `signoff sim signoff/lomvar.toml dco --corner tt|ss|ff`,
2026-12-20, development session, after the bench became `benches/dco.sp` plus the points file):

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 1.3084 | 0.77375 | 2.1438 |
| fmax_ghz | 8.309 | 6.1215 | 11.102 |
| overlap_min_pct | 38.302 | 35.988 | 52.109 |
| kfine_mhz | 7.2807 | 11.127 | 5.4891 |
| fine_range_units | 1.7994 | 1.7273 | 2.1749 |
| step_7_8 / 15_16 / 31_32 (%) | 4.91 / 3.56 / 2.34 | 5.71 / 3.99 / 2.53 | 4.20 / 3.15 / 2.13 |
| dfdt_ppm_c, dfdv_pct_pct | -1112.4, 1.578 | -381.7, 1.581 | -1582.8, 1.406 |
| power_mw_5g (stand-in on its own source at every corner) | 0.0708 | 0.0536 | 0.0987 |
| wall time (ngspice CPU) on a shared, fully loaded machine | 6 m 42 s (6 m 37 s) | 7 m 30 s (7 m 12 s) | 7 m 43 s (7 m 35 s) |

Every figure agrees with the first cut's to its last printed digit (the rows: 1.308 / 8.309 / 38.3,
0.774 / 6.122 / 36.0, 2.144 / 11.10 / 52.1), but power at ss and ff, which no longer counts the
stand-in. The wall times exceed the plan's 6 minutes; the steps and runs are the first cut's (158
ngspice runs at tt, none retried), and the machine ran 6-8 other simulations beside these. On one
point run back to back at that load the plain deck took 2.0-2.4 s of CPU against 2.8-3.1 s for the
first cut's written deck (the plain deck saves only ph0 and the supply current), so the bench is
not slower than before; an idle machine's time is not measured here.

Every row, and every target of the plan's DCO row but phase noise (not measured), holds at all
three corners. At tt the bands nearest 2.5, 3.75 and 5.0 GHz are coarse 28, 15 and 8 (ff: 53, 30,
18); band 8 runs from 5.165 (fine 0) to 4.703 GHz (fine 63): 8.4 MHz/LSB over the first eight
codes, 6.4 over the last seven. At ss the band nearest 5 GHz is a low code with less total
capacitance, hence its larger K_fine (11.1), and at ff a high one (5.5); the plan's K target is
at tt, and gain normalization takes the spread. The ss and ff runs counted the stand-in inverter
on ph0 in the power; the bench now feeds it from its own source (tt rerun with the final bench:
every other figure the same, power 0.071 mW against 0.073). Not run: mismatch samples (`mm=1`),
doubled wire load, phase noise (later work).

## Doubled wire load (wires = 2)

The specification's layout step doubles every local net's wire load (the corner header's `cwire` at
`-D wires=2`). Run W-1 (the clean-clone `make test` of 2026-12-20: both sign-off runs side by side,
bench `dco` at each corner; the buffer's first stage already the SLVT one of the second duty
attempt). Development run H-dco-w2 (`signoff sim ... dco -D wires=2`, before that change) gave
figures within 1.3 % of these.

| figure | tt x1 / x2 | ss x1 / x2 | ff x1 / x2 |
|---|---|---|---|
| fmin_ghz | 1.307 / 1.161 | 0.773 / 0.681 | 2.141 / 1.924 |
| fmax_ghz | 8.235 / 7.916 | 6.067 / 5.774 | 11.00 / 10.67 |
| overlap_min_pct | 38.4 / 29.3 | 36.1 / 27.0 | 52.1 / 45.3 |
| step_7_8_pct | 4.87 / 5.17 | 5.67 / 5.97 | 4.17 / 4.44 |
| kfine_mhz | 7.20 / 7.78 | 10.93 / 11.43 | 5.45 / 5.29 |
| fine_range_units | 1.80 / 1.58 | 1.72 / 1.61 | 2.18 / 2.01 |
| dfdt_ppm_c, dfdv_pct_pct | -1108, 1.58 / -1079, 1.59 | -380, 1.59 / -350, 1.59 | -1578, 1.41 / -1572, 1.42 |
| power_mw_5g | 0.072 / 0.076 | 0.054 / 0.058 | 0.100 / 0.102 |

The design review's smaller points put the fine range at ss near 1.49 coarse units with doubled
wires; measured (W-1), it is 1.61 at ss and 1.58 at tt, above the 1.5 that band search's fine start
(k_s = 11, lock codes 11..53) and the tracker's outer 15 % are built for, so the coarse unit is sized
for both wire loads as it stands and was not changed. Why it falls: each coarse unit switches its
own net, whose wire load switches with it (spice/dco_cunit.sp: 0.77 fF plus cwire), so doubling the
wire grows the unit from 0.92 to 1.07 fF x cscale (+16 %), while the fine cells (FinFET loads on the
ring node, no net of their own) keep their step: 1.80 / 1.16 = 1.55 units at tt by that arithmetic,
1.58 measured. The wire load on every ring node and inside every stage also slows every band (at
tt fine 0 by 3.9 % at code 0, 7.1 % at code 8, 10.0 % at code 28, 11.4 % at code 63:
`docs/plots/dco_tuning_wires_tt.png`), so the 5 GHz band moves to a lower coarse code with less total
load, where K_fine is larger (7.78 against 7.20 MHz/LSB at tt), and the
band overlap falls with the fine range. The rows hold at every corner; the whole run's figures at
both wire loads are in the README's margins table.

## Design failures

1. Stacked pull-up made ngspice abort. Cause: the mid node of two stacked pmos (0.15 fF of wire
   plus junctions) failed Newton ("timestep too small" at xs0.p1): in a bare ring at 16 ps steps
   (unstacked, or 1 fF on the node, passed), in the full DCO down to 1.4 ps at ff, where failure 2
   also stood. Fix: an unstacked pmos of half the fins; the foot starves the stage instead. The
   stack was not tried again after failure 2's fix (open, for R8).
2. Transients aborted at ff and the op failed at several codes. Cause: unloaded fast nodes (the
   dummy buffers' outputs, the dummy inverters' outputs: 0.15 fF each) and floating nets behind open
   coarse switches. Fix: the dummies carry their real loads (2 fF, 0.66 fF); rshunt=1e12; the bench
   starts from the stopped state (uic) and retries an aborted run at a finer step.
3. The fine range in coarse units fell with frequency: 2.4 at 8.6 GHz, 1.22 at 5 GHz, 0.7 below
   2.5 GHz; overlap -34 % at tt. Cause: a 1-fin LVT switch behind 1.74 fF passes more of the unit
   on slow edges than on fast ones. Fix: a 2-fin SLVT switch (0.98 of the unit at 4 GHz).
4. The table model under-predicts the coarse unit's weight in the full DCO by 1.29 (SLVT 2-fin) to
   1.48 (LVT 1-fin). Cause: the tables' reference ring has no banks, and its edges differ. Fix: the
   measured factors go back into the tool (`dco_calib.csv`), which sets the unit at 0.77 fF.
5. The plain deck's first runs aborted ("timestep too small" at 25 ps, in 10 of the first 40
   points at tt). Cause: `en` rose in a fixed 10 ps, one step at the bench's 5-10 ps steps; the
   first cut's written deck ramped it over 10 steps. Fix: `.param tramp` (10 steps of the point),
   written in the points file. (Bench, H5-dco development runs, 2026-12-20.)
6. Batched points (a list of points a run) took longer than one run a point and mis-set runs.
   Cause: a batch's points take their steps and lengths from estimates made before any of them is
   measured, so many ran again (up to 18 % too long, or too coarse), some fell to the 20 ps floor
   of the estimate; and after an aborted point ngspice 45 ends the batch with exit 1 and writes
   its abort lines to stderr, out of order with the points' lines. Fix: one ngspice run a point,
   in order (each point's step and length from the points measured before it, as in the first
   cut); the deck's loop still takes a list for a designer's own runs.

## On the regulated supply (runs B-1 to B-7)

The DCO's ports are now `en c0..c5 f0..f62 ph0 ckd vreg vdd vss`. The bench changed with it
(development session, 2026-12-21; `benches/dco.py`, `dco_meas.py`, `dco.sp`):

- Supplies: `vreg` from an ideal source at the header's `vref` and `vdd` from another, so the
  DCO's current on each reads apart; the ph0 stand-in (`dco_dummy`) on a `vref` source of its own.
  en and the code bits come from sources at vdd (the logic's level; the DCO's drivers take them to
  vreg). ph0's period is read at vreg/2. `power_mw_5g` sums the DCO's vreg and vdd power.
- df/dV is two figures at the band nearest 5.0 GHz, fine 32: `dfdv_pct_pct`, percent of
  frequency per percent of vreg (vref +-1 %, vdd held), and `dfdvdd_pct_pct`, per percent of vdd
  (vdd +-1 %, vreg held; design review M1). `dco_drift.csv` has a vreg column.
- Pending `dco_start_from_rest`: a settling run first (coarse 32, fine 0, 30 ns from rest: the
  model's, `benches/model_meas.py`'s SETTLE_CODE and SETTLE_S) reads the mean voltage of the nets
  of coarse bit 4's first unit on each node; every later point starts each switched-off unit's
  net at that voltage (`vxoff_mv`, a new figure) and each switched-on unit's at its ring node's
  stopped level, through `.ic` lines in the points file. The bench then measures two points (fmax's
  and the 5 GHz band at fine 32) both from rest and settled at the same steps (`dco_rest.csv`).
- One period a point after 1.5 periods of start-up, read from ph0's first crossing either way (was
  three after two). The DCO with its 70 drivers costs about 2.7 times as much a step (7.9 s against
  2.9 s for a point of the old length, tt). From rest, ph0's first rise comes 0.91 (tt) to 1.02
  (ss) periods after the start and the period it starts is 0.014 % (tt, coarse 8 fine 32) and
  0.056 % (ss, coarse 0 fine 0) long; every later period agreed with the tenth within 0.004 %.
- After an aborted point the next point starts again from the first numerical variant (uic at 50
  steps a cycle): the op start that stuck after one abort cost about half as much again (ss,
  doubled wires: 336 of 1062 Newton iterations a point).
- Each run adds a line to `dco_runs/dco_points.csv` (code, drift, variant, step, period,
  currents), so a run that signoff stops can still be read.

Runs (`signoff sim signoff/lomvar.toml dco --corner C [-D wires=2] --out /work/hx/benches/NAME`,
beside one other simulation of this session and other helpers' runs; load 6-17 on 8 cores):

| run | corner | result | wall |
|---|---|---|---|
| B-1 | tt | all figures | 13 min 00 s |
| B-4 | ss, wires = 2 | stopped by signoff at 15 minutes (118 of about 165 runs; the op start had stuck after an abort) | 15 min |
| B-5 | ff | stopped by me after 2 minutes, to take the variant fix above | |
| B-6 | ss, wires = 2 | stopped by signoff at 15 minutes in the drift points (159 runs) | 15 min |
| B-7 | ff | stopped by signoff at 15 minutes (117 runs, 14 of them aborted under uic and run again) | 15 min |

B-1 ran with every unit's net (on or off) started at vxoff and the op start sticking after an
abort (none aborted at tt); B-6 and B-7 with the bench as it stands. The ss and ff figures below
are computed from the stopped runs' logs in the bench's order and with its formulas
(`/work/hx/benches/reconstruct.py`, which gives B-1's printed figures exactly); the ones the runs
did not reach are marked. Against W-1 (the first cut on vdd) in brackets:

| figure | tt (B-1) | ss, wires = 2 (B-6, from its logs) | ff (B-7, from its logs) |
|---|---|---|---|
| fmin_ghz (row range_low, <= 2.5) | 1.419 (1.307) | 0.802 (0.681) | not reached; f(63, 0) = 2.233, so fmin < 2.233 (2.141) |
| fmax_ghz (row range_high, >= 5.0) | 8.376 (8.235) | 6.423 (5.774) | 10.52 (11.00) |
| overlap_min_pct (row band_overlap, >= 20) | 28.18 (38.4) | 22.89 (27.0) | not reached (52.1) |
| step_7_8 / 15_16 / 31_32 (%) | 4.53 / 3.28 / 2.12 | 5.61 / 3.83 / 2.23 | |
| kfine_mhz (band nearest 5 GHz, fine 24..40) | 5.65 (7.20) | 9.98 (11.43) | |
| fine_range_units | 1.585 (1.80) | 1.493 (1.61) | |
| dfdt_ppm_c | -839.7 (-1108) | -106 | |
| dfdv_pct_pct (vreg) | 1.995 (1.58, then vdd) | 1.797 | |
| dfdvdd_pct_pct (vdd, vreg held) | 0.0020 | not reached (vdd -1 % ran: 5.13677 against 5.13658 GHz at the corner's) | |
| power_mw_5g (vreg + vdd) | 0.0616 (0.072) | 0.0571 | |
| vxoff_mv | 28.8 | 60.3 | 12.5 |
| bands nearest 2.5 / 3.75 / 5.0 GHz | 31 / 16 / 9 | 15 / 7 / 2 | |

The settled start (pending dco_start_from_rest): at tt the settling run's period at coarse 32
moved by 0.002 % and B-1's four compared points by +0.004 to +0.008 %; at ff by -0.001 % (B-7's
settling run; the nets reach only 12.5 mV in 30 ns at -40 C). At ss with doubled wires the nets
settle at 59-62 mV, and the frequency rises by 0.057 % at coarse 32 (B-6's settling run), +0.035 %
at fmax's code (0, 0), +0.072 % at (2, 32) (the 5 GHz band) and +0.104 % at (15, 32) (the 2.5 GHz
band), measured both ways at the same steps with benches/dco_meas.py on B-6's header and leaves (a
development run, /work/hx/benches/t4/cmp.py, not a bench run). Its cost: the settling run took
about 1 min 45 s at tt, 1 min at ss and 2 min 45 s at ff, the comparison about 20 s.

What the runs show (the circuit is not this bench's to change): range_high holds at ss with
doubled wires with 28 % to spare (6.42 GHz), and range_low at ff (f(63, 0) is 2.23 GHz). The
band overlap fell to 28.2 % at tt and 22.9 % at ss with doubled wires (row 20 %, plan 30 %),
K_fine to 5.65 MHz/LSB at tt (plan 6-8) and the fine range to 1.49 coarse units at ss with
doubled wires (the band search's fine start and the tracker are built for 1.5, section "Doubled
wire load"). The frequency moves 2.0 %/% with vreg (1.58 %/% with vdd before) and 0.002 %/% with
vdd at tt: the drivers keep vdd out of the ring as design review M1 asks. Waveforms read: ph0
swings 0..0.61 V at tt (coarse 8, fine 32) and 0..0.585 V at ss (coarse 0, fine 0, wires = 1),
sine-like, every period alike after the first.

Time: the bench took 13 minutes at tt and did not finish in signoff's 15 at ss (wires = 2) or ff
on this machine's load: the DCO's 2.7 times cost a step outgrew the time-out (`minutes = 15` in
signoff/lomvar.toml, not this bench's file).

Ring phase noise on vreg (run B-8: `signoff sim signoff/lomvar.toml ringnoise --corner tt --out
/work/hx/benches/B8-ringnoise-tt`, 8 min 52 s; benches/ring_noise.py, ring_isf.sp and
ring_noise.sp now put the ring on an ideal, noiseless vreg at vref, read its edges at vref/2, hold
the bias points within 0..vref, and sum vreg and vdd in `ring_power_uw`): code 9 / 22 at
5.005 GHz; white FM -77.94 dBc/Hz at 1 MHz (docs/noise.md, tt on vdd: -78.95), flicker corner
0.79 MHz (1.12), ring-only jitter 2.54 ps (2.32; thermal 2.38, flicker 0.89), gamma rms 0.985,
q_max 3.52 fC, 61.5 uW. The largest flicker sources are stage 0's devices, then the enable
driver's second-stage pmos (xdco.xen.np2), which drives stage 0's foot. The regulator's own noise
is not in these figures. ph0's swing in the ISF transient is 0..0.617 V, and the bias points lie
within 0.001..0.604 V.

## After runs B-1 to B-8: the sizes as built on vreg

Runs B-1 to B-8 measured the DCO with two-inverter drivers on all 70 bits and the first cut's
fine cell. Three changes followed, each in `docs/failures.md`:

- the fine cell takes the inverted bit on its gates, source and drain on the ring node (pmos RVT 3,
  nmos LVT 1 fins), driven by one inverter a bit (`spice/dco_fcell.sp`, `spice/dco_fdrv.sp`):
  the step stays near two coarse units on vreg's smaller swing, and the bank's 63 drivers cost 126
  devices, not 252 (entry 83); en and the coarse bits keep `dco_drv`'s two inverters;
- the output buffer's first stage, and with it the dummies on ph1 and ph2, grew to 5/4 fins for the
  duty's spread (`docs/obuf.md`);
- the ring is 5/3 as wide as the first cut (10/20/5 fins) and the coarse unit 1.0 fF (entry 86),
  which place both ends of the range with margin: in the scratch runs RS-2, band 0 at ss with
  doubled wires 6.31 GHz and band 63 fine 63 at ff 2.22 GHz; the fine bank spans 2.06 / 1.74
  coarse units at tt / ss (wires = 2, band 10) and K_fine is 6.45 MHz/LSB near 5 GHz at tt.

With these sizes the DCO had 371 devices (ring 12, banks 189, the `ckd` buffer and the dummies 16,
drivers 154; 415 since ph0's fine cells, the last section). The
bench's figures at every corner and both wire loads for these sizes come from the clean-clone CI
run that followed them (the README names it).

## The bench in stepped runs (runs DB-0 to DB-10)

The plan budgets 6 minutes a corner as CI runs it (two sign-off runs side by side, 8 single-thread
benches on 8 cores, about 1.3-1.6 times a bench's time alone); run R-5 took 6.3 / 9.1 / 8.6 min
at tt / ss / ff. The target for this change was at most 3.5 minutes a corner alone. The bench
ran 160-182 ngspice processes a corner, one a point, each about 190 steps: 1.5 periods of
start-up, the window for one period and a tail (about 35,000 steps a corner, R-5's logs).
What changed (development session 2026-12-22; benches/dco.py, dco.sp, dco_meas.py):

- Stepped runs (`dco_meas.measure_stepped`, the deck's `stepdeck` branch): one transient starts
  from the stopped ring at its first point's code (the `.ic` of the coarse units' nets as before:
  off at vxoff, on at the stopped level) and steps the code through a segment of points, the
  code sources' pwl built by the deck from the points' codes. A segment takes the points left of
  the shortest expected periods whose longest stays within 1.1 of the shortest, at one step of
  1/50 of the shortest (so each point runs at 50-55 steps a period against the old bench's
  45-50). Each point holds its bits' ramp (10 steps), 0.75 period of settling and a window of
  1.2 periods (+3 %) in which its period is read from the first crossing of any of the three
  ring nodes (one comes every sixth of a period) to that node's crossing one period later; a
  point whose window missed its period, or whose step came out coarser than 1/45 of its period,
  goes into a later segment. A step may switch off at most 3 coarse units (bits 0 and 1): a
  bigger carry (to 4, 8, 16, 32, ... or from a fine-0 point to a fine-63 one) starts a segment
  of its own, from the settled start (below: the switched-off units' nets). Expected periods
  come from (0, 0) and (0, 63), measured one run a point as before, the settling run's period
  at coarse 32 and the points measured since. Coarse codes 1-63 at fine 0 and 63 take about 29
  runs, each band's fine curve one run.
- The settling run (`dco_meas.settle_vxoff`) runs at 32 steps a cycle (20 aborted at the
  start-up, run DB-2; at ff 32 aborts too and the run goes on at 51, DB-8 and DB-9) and without the short comparison run from rest; its period comes from one
  point at 50 steps a cycle with a first guess of 0.5 ns.
- The comparison of two points from rest against settled (`dco_rest.csv`, no figure) is gone;
  its result stands in R-5's logs (tt: -0.189 % at (0, 0), +0.004 % at (9, 32); ss: +0.065 %,
  +0.073 %; ff: 0.000 %).
- The drift points (+-5 C, vref and vdd +-1 %) stay one run a point with `measure()`: their
  figures are differences of 0.0005 % (df/dvdd), which a stepped point's history would swamp.

What the stepped points read, from transients of the development session at tt (waveforms read
on all three ring nodes; not bench runs):

- Settling. After a step from (5, 63) to (8, 0) the period read from a node's crossing 0.25 /
  0.37 / 0.58 / 0.70 / 0.91 / 1.02 periods after the ramp was off by -0.87 / -0.13 / -0.05 /
  +0.007 / -0.009 / -0.004 % (E-8); after (7, 0) to (8, 0) a period starting 0.63 periods after
  the ramp -0.03 %, 1.63 periods after 0.002 % (E-1). Settled periods scatter by about +-0.01 %
  from one to the next (the fixed step against the period; the old bench's single period has the
  same scatter). Hence 0.75 period of settling.
- The switched-off units' nets. A unit that a step switches off keeps its net near its ring
  node's level at that moment (0.44-0.47 V at tt, E-1 and E-6), not at vxoff (26 mV), and the
  net leaks down slowly (0.4454 to 0.4440 V in 3.5 ns). With 8 periods of settling, (8, 0) after
  (7, 0) (bits 0-2 switched off) read +0.020 % against R-5, of which +0.009 % is the finer step
  (the old deck at the same step, 3.54 ps, read +0.009 %), so the nets left high add about
  +0.011 %. Before the carry rule (run DB-5, ss) a step that switched off 31 units read (32, 0)
  +0.089 % against DB-0 and step_31_32_pct 2.129 against 2.204. With the rule the stepped deck
  keeps the settled start for every unit at each segment's start and for every unit that stays
  off, and at most 3 units' nets (bits 0 and 1) are left high at a point; the comparison below
  shows what that and the step change.
- Step. Trap at 50 steps a period reads the period about 0.13 % long: the old deck at 57 steps
  a period read (8, 63) +0.033 %, and the settling run at 32 steps reads the period at coarse 32
  0.19 % long (391.650 against 390.902 ps). A segment's points at 50-55 steps a period read up to
  about 0.025 % fast against the old bench's.
- ngspice 45's `meas ... when ... td=` skips a crossing that falls within the first time step
  after td and misplaces one in the second: in E-8, td between the time points 709.83 and
  713.37 ps gave 716.445 ps for the crossing at 716.533 ps, and td after 713.37 ps gave the next
  crossing (819.7 ps). Run DB-2 read (8, 0) 0.34 % slow through it. The stepped deck measures the
  chosen node's crossings again from 4 steps before the first. The old deck (`measure()`, used by
  the buffer bench and the model's benches and left as it was) reads from td = 1.5 expected
  periods, so its single period can carry this error wherever its first crossing falls within two
  steps after td.

Runs (`signoff sim signoff/lomvar.toml dco --corner C [-D wires=2]`, from this worktree, one at
a time; the machine carried the other helpers' simulations, load average 7-10 on 8 cores during
DB-2 to DB-7 and 1-3 during DB-0, so the wall times of DB-2 to DB-7 are not times alone on an idle
machine; steps are the ngspice data rows summed over the run's logs):

| run | bench | corner | wall | CPU (user) | ngspice runs | steps | notes |
|---|---|---|---|---|---|---|---|
| DB-0 | old | ss | 6 min 00 s | 358 s | 170 | 34,477 | load 1-3; the same figures as R-5's |
| DB-1 | stepped, first cut | tt | 6 min 10 s | | | | 5-step ramp, 0.25 period after a fine change; one abort at a code step cost an op start (79 s); (9, 24) read -0.21 % |
| DB-2 | stepped | tt | 6 min 36 s | 393 s | | | settling run at 20 steps aborted (80 s of retries); (8, 0) -0.34 % by the meas quirk |
| DB-3 | stepped | tt | 6 min 10 s | 366 s | 33 | 24,334 | 1 period of settling; largest difference 0.061 % |
| DB-4 | stepped | tt | 4 min 53 s | 290 s | 33 | 23,317 | 0.75 period of settling; largest difference 0.071 % |
| DB-5 | stepped | ss | 4 min 32 s | 270 s | 32 | 22,363 | (32, 0) +0.089 % after a step that switched off 31 units: the carry rule followed |
| DB-6 | stepped, as committed | tt | 5 min 39 s | 336 s | 44 | 23,715 | largest difference 0.049 % at (35, 0) |
| DB-7 | stepped, as committed | ss | 4 min 41 s | 279 s | 43 | 22,777 | largest difference 0.057 % at (38, 63) against DB-0 |
| DB-8 | stepped | ff | 5 min 35 s | 334 s | 50 | 23,896 | failed: "no settled measurement for point (63, 63)": six segments it sat in aborted in their first point's start-up (uic at 8.3-9.0 ps, codes 57-63 at fine 63, as R-5's old bench did at ff: 18 runs under later variants there) and counted against it; a point a run never reached no longer counts |
| DB-9 | stepped, as committed | ff | 6 min 29 s | 388 s | 61 | 27,870 | largest difference 0.261 % at (2, 0) (R-5's, below), mean +0.011 % (149 points) against R-5; the settling run at 32 steps aborted in its start-up and ran at 51, and codes 57-63 at fine 63 aborted their segments' start-up and ran alone under later variants (op starts), as in R-5 |
| DB-10 | stepped, as committed | ss, wires = 2 | 4 min 05 s | 244 s | 42 | 22,580 | largest difference 0.049 % at (0, 0), mean +0.009 % (149 points) against R-5 |

Every code against the old bench (dco_table.csv, 149 points): at tt DB-6 against R-5 the largest
difference is 0.049 % (at (35, 0)), the mean +0.008 %, the median of the magnitudes 0.009 %; at ss
DB-7 against DB-0 0.057 % (at (38, 63)), +0.010 %, 0.009 %. The mean is the step's (50-55 steps a
period against 45-50); the spread, about the single period's scatter (+-0.01 %), with the three
units' nets a carry may leave high. The figures (R-5, the old bench in CI; DB-0 gave R-5's ss
figures to every printed digit):

| figure | tt R-5 | tt DB-6 | ss R-5 | ss DB-7 | ff R-5 | ff DB-9 | ss x2 R-5 | ss x2 DB-10 |
|---|---|---|---|---|---|---|---|---|
| fmin_ghz | 1.4411 | 1.4413 | 0.92673 | 0.92687 | 2.2201 | 2.2201 | 0.83669 | 0.83679 |
| fmax_ghz | 8.1167 | 8.1149 | 6.5413 | 6.5413 | 10.145 | 10.152 | 6.3053 | 6.3023 |
| overlap_min_pct | 49.324 | 49.162 | 44.72 | 44.779 | 58.131 | 58.202 | 39.294 | 39.482 |
| step_7_8_pct | 4.2649 | 4.2849 | 5.037 | 5.0511 | 3.6275 | 3.6275 | 5.306 | 5.3015 |
| step_15_16_pct | 3.1736 | 3.1744 | 3.6118 | 3.6211 | 2.9096 | 2.9269 | 3.7606 | 3.7715 |
| step_31_32_pct | 2.1254 | 2.1377 | 2.2041 | 2.2208 | 2.2376 | 2.2504 | 2.2554 | 2.2707 |
| kfine_mhz | 6.7683 | 6.7275 | 9.7795 | 9.7251 | 5.3362 | 5.3467 | 10.095 | 10.092 |
| fine_range_units | 1.9873 | 1.9896 | 1.846 | 1.847 | 2.4977 | 2.4872 | 1.6834 | 1.6845 |
| dfdt_ppm_c | -824.82 | -824.77 | -152.19 | -151.69 | -1400.8 | -1401.5 | -116.94 | -116.94 |
| dfdv_pct_pct | 2.0184 | 2.0183 | 1.8151 | 1.8151 | 2.0413 | 2.0421 | 1.8245 | 1.8245 |
| dfdvdd_pct_pct | 0.00024692 | 0.0002469 | -0.00050223 | -0.00050223 | 0.00024681 | 0.00049354 | -0.0012821 | -0.0010257 |
| power_mw_5g | 0.071924 | 0.071776 | 0.061601 | 0.0617 | 0.088316 | 0.088551 | 0.065131 | 0.065611 |
| vxoff_mv | 26.288 | 26.491 | 61.023 | 61.038 | 10.673 | 10.612 | 60.481 | 60.43 |

At ff (DB-9 against R-5) the largest difference, 0.261 % at (2, 0), is R-5's: its periods at fine 0
from code 0 to 4 rise by 4.72 / 5.10 / 4.70 / 4.83 ps, DB-9's by 4.77 / 4.83 / 4.99 / 4.82 ps, so
R-5's (2, 0) reads about 0.28 ps long, as the meas quirk above gives (the old deck, one run a
point); the next largest difference at ff is 0.062 % at (55, 24). fmax at ff reads +0.075 %
against R-5: (0, 0) ran at 62 steps a period here (its first guess, 0.3 of the settling run's
period) and at 49 in R-5.

What moves: the step figures by up to 0.02 points (the two codes' errors, each within about
0.05 %), kfine by up to 0.6 % (a 16-code difference of 2 % of the frequency, so 0.01 % on one code
is 0.5 % of it), overlap by up to 0.19 points (ss, wires = 2). fmax is still (0, 0) run alone: at tt it reads
0.023 % lower than R-5 because R-5's first guess ran it at 62 steps a period (2.000 ps) and this
one at 52.5. power_mw_5g is now averaged over a period of the point in its stepped run, after
its code has held in the running ring (R-5: 1.5 periods after the start from the stopped ring
with every unspecified node at 0 V); it moved by -0.2 to +0.7 % in DB-4 to DB-10 (DB-3's schedule
read -1.8 %), so it is good to about 2 %. vxoff_mv reads from the settling run at 32 steps a
period: +0.8 % at tt, +0.03 % at ss. The drift figures come from the same runs as before (one run a point) and
agree to 3-4 digits (dfdt through vxoff's change); dfdvdd_pct_pct, a change of 1e-5 of the
frequency over +-1 % of vdd, reads 0.00049 at ff against R-5's 0.00025: both are at the level of
the runs' numerical noise.

Time: the bench does 33-35 % fewer steps than the old one (23,700 against 35,100 at tt, 22,800
against 34,500 at ss) in 43-44 ngspice runs instead of 166-170. Measured alone on an idle machine
it was not: the machine ran at load 6-10 through DB-2 to DB-9, and DB-7 took 4 min 41 s against
DB-0's 6 min 00 s at load 1-3 (the old bench's steps cost 10.4 ms each in DB-0, DB-7's 12.3 ms).
Splitting DB-0's 360 s as about 9.4 ms a step and 0.2 s a process start, DB-7 would take about
3.7 minutes alone, DB-6 about 3.9, DB-10 about 3.7 and DB-9 (ff, with its aborts and op starts; R-5's
old bench had 18 such runs at ff too) about 4.6: near the 3.5-minute target at tt and ss, not
under it, and over it at ff (an estimate, not a run alone). As CI runs it (1.3-1.6 times alone)
that is about 5-6 minutes at tt and ss and 6-7.5 at ff, against the plan's 6. Most of what is
left is the points themselves: 1.5 periods of start-up, or the ramp and 0.75 period of settling
after a step, then a window of 1.24 periods, at 50 steps a period; the settling run (30 ns) and
the drift points (one run each) are about a sixth.

## ph0's fine cells

The output duty rows are judged at the codes the loop runs (`docs/obuf.md`). `dco_fcell`'s pmos
inverts only while its node is above |Vtp|, so each cell switched on slows its node's fall more
than its rise; round the ring that cancels on ph1 and ph2, but ph0 is the node OBUF reads, so:

- ph0's 21 fine cells are `dco_fcell0`: a pmos (gate on the inverted bit) and an nmos (gate on the
  true bit, made by the cell's own RVT 1/1 inverter on vreg), SRAM flavour, 1 fin each, both on
  with the bit at 1 and both off at 0, so the load covers ph0's whole swing and both edges alike;
  its step is about 1.1 times `dco_fcell`'s;
- `dco_fload` (pmos RVT 8 fins with its gate at vss, nmos LVT 14 fins with its gate at vreg,
  source and drain on ph0) gives ph0 the load that the lighter cells leave out, so a coarse unit
  weighs about the same on each node and the bands step evenly;
- the output buffer's first stage, and the dummies on ph1 and ph2, are 8/8 fins (`docs/obuf.md`).

Run DX-7 (DCO + OBUF at static codes, nominal, tt, 0.70 V, vreg at vref, 20 fF on clk_out; a
development harness deck, 2026-12-24): band steps at fine 32 of 8.23, 8.27, 7.74, 8.59 and 7.65 ps
from band 5 to 10; band 9 fine 32 at 4.806 GHz, fine 9 to 54 from 4.955 to 4.677 GHz; clk_out's
duty at band 9, fine 9 and 54, 0.665 and 0.735 V, 49.62-50.60 %. The design failures that led
here are in `docs/failures.md` 110.

The DCO has 415 devices (ring 12, banks 233, the `ckd` buffer and the dummies 16, drivers 154).
The DCO bench's figures at every corner and both wire loads come from the clean-clone CI run that
the README names.
