# Lomvar

Lomvar is per-tile clock IP for a many-tile accelerator: an all-digital PLL built around a
time-to-digital converter, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and −40 to 125 °C.
From a 250 MHz reference it delivers 2.5 to 5.0 GHz in 250 MHz steps (N = 10..20), with a 10 MHz
loop bandwidth. The analog blocks are hand-written SPICE on transistors; the logic is synthesisable
SystemVerilog, run inside ngspice through d_cosim and Verilator. It is a pre-layout design.

```
             +---------------------------- lomvar (spice/lomvar.sp) ---------------------------+
 ref 250M ---+--> TDC start          TDC: 16 inverters + 16 SA flops --q[15:0]--> logic        |
             |    TDC stop <--- div <-- DIV: TSPC 2/3 prescaler + P/S counters <--ckd--+       |
             +--> RETIME: D = /ref, CK = ckd --> ckr (logic clock)                      |       |
             |                                                                          |       |
 logic (rtl/) --coarse[5:0], fine[62:0]--> DCO: 3-stage ring, 6-bit C bank, 63 fine cells -+-ph0--> OBUF --> clk_out (20 fF)
             +----------------------------------------------------------------------------------+
```

## State

The doubled-wire rerun: `make test` (CI) runs the two sign-off runs side by side, at the
specification's wire load and with every local net's wire load doubled (`-D wires=2`), 4 cores
each, and prints both verdicts and `signoff/pending`. Every bench reads its wire load from the
corner's header (`cwire`); the DCO's sizing sweep reads it from the locked limits. At wires = 2 the
compare bench runs at tt only (CI's time). The second duty attempt (an SLVT nmos in the output
buffer's first stage) meets duty_low and duty_high at every corner at both wire loads. Built before:
the calibrated loop (`rtl/README.md`), the C++ loop model (`model/README.md`), every bench a plain
ngspice deck. Not built yet: the logic's OpenROAD flow, the monitor's characterization, the
datasheet (a draft holds the margins table), and the DCO's regulator (after the specification).
Every unmet row stands in `signoff/pending` with its figure and reason.

The last whole run, W-1 (the clean-clone `.ci/run` of commit 99ed060, 2026-12-20, both sign-off runs
side by side), took 79.5 minutes in all and ended SIGNOFF FAIL in both runs. It found faults in the
model bench, each mended after it (docs/failures.md, 62): the ring-noise deck had no operating point
at one bias point (wires = 1, tt and ff), and the TDC's sweeps were laid out for the wire load of
wires = 1 (wires = 2, tt and ss); running those corners again (run M-3) found two more at ss with
doubled wires (the TDC line deck's pulse, a singular noise point), also mended. The compare bench
measures the same way, so it failed at those corners too, and the rows the model judges had no value
there. W-1 was short by those failed runs: at tt the two compare runs (about 64 minutes each)
stopped after their measurements; a schedule estimate on the benches' times gives about 92 minutes
for a passing pair, not yet seen. No whole run of the final commit finished in the session that
made it; M-3 ran the model bench at all six corner and wire-load pairs and the compare bench at tt
on the mended benches, and the CI after this session is the check. Besides the rows pending before
(relock, tracking, model_relock, model_trajectory, the flow rows), one row is missed only at wires =
2: lock, where the loop locks but the bench's fixed start step no longer saturates the TDC by its
1.5-span margin (`signoff/pending`, `lomvar-w2:spec:lock`).

## Results

Each figure names the run that made it. Limits are the specification's.

Runs named below: **W-1** is the clean-clone `.ci/run` of 2026-12-20 (commit 99ed060; `signoff run
signoff/lomvar.toml -j 4` and `-D wires=2 -j 4` side by side, folders `build/signoff/lomvar-w1/` and
`lomvar-w2/`, per-corner figures in `spec/BENCH/CORNER/command.log`); **M-3** are `signoff sim`
runs of benches `model` and `compare` on the mended benches, 2026-12-20 (development session):
started on the commits named: model at wires = 1 tt and wires = 2 tt and compare at tt at both wire
loads (fabd722; the TDC line deck's pulse at 300 and 600 ps), model at wires = 1 ff (the same, its
TDC line deck of 8e6a9bb, pulse at 300 and 900 ps), model at wires = 1 ss and wires = 2 ss and ff
(c8f2c43, pulse at 600 and 1200 ps; their ring-noise step read 8d021b5's: the final benches), as
each run folder's decks show; the changes between those commits are the TDC line deck's pulse
(7.2300 against 7.2302 ps at tt) and the rerun of a noise point far off its neighbours (none was off at tt and ff;
docs/failures.md, 62); **H-*** are
`signoff sim` runs of single benches made while the blocks were designed, named in the block notes
under `docs/`; **CI-2** is the previous issue's clean-clone run (one sign-off run, wires = 1).

### Margins at wires = 1 and wires = 2

Every row at every corner: the figure, the margin (the distance to the limit on the passing side, in
the row's unit; negative is a miss) and how the margin moved with the wire load doubled. A figure in
brackets names its run where it is not the column's.

<!-- margins:begin -->
<!-- generated by docs/margins.py from runs W-1, M-3 (wires = 1) and W-1, M-3 (wires = 2); edit the script, not the table -->
| row | limit | corner | wires = 1 (W-1) | margin | wires = 2 (W-1) | margin | margin moved |
|---|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | tt | 1.307 | 1.193 | 1.161 | 1.339 | +0.1459 |
| range_low | <= 2.5 GHz | ss | 0.7732 | 1.727 | 0.6812 | 1.819 | +0.09196 |
| range_low | <= 2.5 GHz | ff | 2.141 | 0.3592 | 1.924 | 0.5764 | +0.2172 |
| range_high | >= 5 GHz | tt | 8.235 | 3.235 | 7.916 | 2.916 | -0.3186 |
| range_high | >= 5 GHz | ss | 6.067 | 1.067 | 5.774 | 0.7743 | -0.293 |
| range_high | >= 5 GHz | ff | 11 | 5.998 | 10.67 | 5.674 | -0.3236 |
| band_overlap | >= 20 % | tt | 38.39 | 18.39 | 29.31 | 9.308 | -9.081 |
| band_overlap | >= 20 % | ss | 36.08 | 16.08 | 27 | 6.996 | -9.087 |
| band_overlap | >= 20 % | ff | 52.11 | 32.11 | 45.3 | 25.3 | -6.815 |
| bw_low | >= 8 MHz | tt | 9.699 (M-3) | 1.699 | 9.869 (M-3) | 1.869 | +0.1699 |
| bw_low | >= 8 MHz | ss | 10.23 (M-3) | 2.229 | 10.44 (M-3) | 2.442 | +0.2121 |
| bw_low | >= 8 MHz | ff | 9.736 (M-3) | 1.736 | 10.08 (M-3) | 2.084 | +0.3486 |
| bw_high | <= 12 MHz | tt | 9.83 (M-3) | 2.17 | 10.06 (M-3) | 1.939 | -0.2308 |
| bw_high | <= 12 MHz | ss | 10.48 (M-3) | 1.524 | 10.98 (M-3) | 1.02 | -0.5043 |
| bw_high | <= 12 MHz | ff | 10.17 (M-3) | 1.828 | 10.76 (M-3) | 1.241 | -0.5875 |
| peaking | <= 2 dB | tt | 1.283 (M-3) | 0.7166 | 1.193 (M-3) | 0.8072 | +0.09058 |
| peaking | <= 2 dB | ss | 1.277 (M-3) | 0.7226 | 1.309 (M-3) | 0.6906 | -0.03195 |
| peaking | <= 2 dB | ff | 1.189 (M-3) | 0.8108 | 1.21 (M-3) | 0.7904 | -0.02039 |
| relock | <= 2000 ns | tt | 10000 (M-3) | -8000 | 10000 (M-3) | -8000 | +0 |
| relock | <= 2000 ns | ss | 1247.4 (M-3) | 752.6 | 10000 (M-3) | -8000 | -8753 |
| relock | <= 2000 ns | ff | 10000 (M-3) | -8000 | 10000 (M-3) | -8000 | +0 |
| relock_stretch (stretch) | <= 500 ns | tt | 10000 (M-3) | -9500 | 10000 (M-3) | -9500 | +0 |
| relock_stretch (stretch) | <= 500 ns | ss | 1247.4 (M-3) | -747.4 | 10000 (M-3) | -9500 | -8753 |
| relock_stretch (stretch) | <= 500 ns | ff | 10000 (M-3) | -9500 | 10000 (M-3) | -9500 | +0 |
| jitter | <= 5 ps | tt | 4.145 (M-3) | 0.8555 | 4.537 (M-3) | 0.4627 | -0.3928 |
| jitter_stretch (stretch) | <= 4 ps | tt | 4.145 (M-3) | -0.1445 | 4.537 (M-3) | -0.5373 | -0.3928 |
| duty_low | >= 45 % | tt | 47.04 | 2.042 | 47.25 | 2.253 | +0.2102 |
| duty_low | >= 45 % | ss | 47.02 | 2.017 | 47.17 | 2.173 | +0.156 |
| duty_low | >= 45 % | ff | 46.83 | 1.833 | 46.72 | 1.716 | -0.1172 |
| duty_high | <= 55 % | tt | 53.26 | 1.744 | 53.44 | 1.556 | -0.1879 |
| duty_high | <= 55 % | ss | 54.14 | 0.8635 | 54.39 | 0.6144 | -0.2491 |
| duty_high | <= 55 % | ff | 52.63 | 2.37 | 52.59 | 2.408 | +0.0377 |
| power | <= 32 mW | tt | 0.1767 | 31.82 | 0.1907 | 31.81 | -0.014 |
| monitor_detect | <= 1 races | tt | 1 (M-3) | 0 | 1 (M-3) | 0 | +0 |
| monitor_detect | <= 1 races | ss | 1 (M-3) | 0 | 1 (M-3) | 0 | +0 |
| monitor_detect | <= 1 races | ff | 1 (M-3) | 0 | 1 (M-3) | 0 | +0 |
| monitor_quiet | <= 0 flags | tt | 0 (M-3) | 0 | 0 (M-3) | 0 | +0 |
| monitor_quiet | <= 0 flags | ss | 0 (M-3) | 0 | 0 (M-3) | 0 | +0 |
| monitor_quiet | <= 0 flags | ff | 0 (M-3) | 0 | 0 (M-3) | 0 | +0 |
| logic_monitor_detect | <= 1 races | tt | 1 | 0 | 1 | 0 | +0 |
| logic_monitor_quiet | <= 0 flags | tt | 0 | 0 | 0 | 0 | +0 |
| tracking | <= 0 losses | tt | 3 (M-3) | -3 | 3 (M-3) | -3 | +0 |
| tracking | <= 0 losses | ss | 6 (M-3) | -6 | 11 (M-3) | -11 | -5 |
| tracking | <= 0 losses | ff | 6 (M-3) | -6 | 6 (M-3) | -6 | +0 |
| lock | >= 1 | tt | 1 | 0 | 0 | -1 | -1 |
| model_relock | <= 20 % | tt | - | - | - | - | - |
| model_relock | <= 20 % | ss | - | - | - | - | - |
| model_relock | <= 20 % | ff | - | - | - | - | - |
| model_trajectory | <= 20 % | tt | 2.9 (M-3) | 17.1 | 2.871 (M-3) | 17.13 | +0.02887 |
| model_trajectory | <= 20 % | ss | 6.544 | 13.46 | - | - | - |
| model_trajectory | <= 20 % | ff | - | - | - | - | - |
| logic_bench | <= 0 | tt | 0 | 0 | 0 | 0 | +0 |
| band_fail | >= 1 | tt | 1 | 0 | 1 | 0 | +0 |
| flow_failures | <= 0 | tt | - | - | - | - | - |
| flow_setup | >= 0 ns | tt | - | - | - | - | - |
| flow_hold | >= 0 ns | tt | - | - | - | - | - |
| flow_violations | <= 0 | tt | - | - | - | - | - |
<!-- margins:end -->

What moved most, and why:
- **The TDC's step, and with it the jitter.** Each of the TDC's delay stages is a one-fin inverter
  whose own load is small, so its wire is a large share of it: the stage grows from 7.15 to 10.21 ps
  at tt (+43 %), 4.95 to 6.62 ps at ff and 10.8 to 16.1 ps at ss (the lines alone; W-1, M-3). The
  quantization and dither line of the jitter grows from 2.19 to 3.11 ps, and the jitter at tt from
  4.14 to 4.54 ps: the margin halves (0.86 to 0.46 ps). The loop's bandwidth does not move (gain
  normalization measures the step), nor does the monitor.
- **The DCO's bands.** The wire on every ring node and in every stage slows each band by 3.9 % (code
  0) to 11.4 % (code 63) at tt, and each coarse unit switches its own net's wire with it (0.92 to
  1.07 fF, +16 %) while the fine cells do not: the fine range falls from 1.80 to 1.58 coarse units at
  tt (1.72 to 1.61 at ss) and the least band overlap from 38.4 to 29.3 % at tt and 36.1 to 27.0 % at
  ss (margins 18.4 and 16.1 points down to 9.3 and 7.0). fmax at ss falls from 6.07 to 5.77 GHz
  (margin 1.07 to 0.77 GHz); fmin gains. The review's arithmetic put the fine range at ss near 1.49
  units; measured 1.61, the coarse unit holds at both loads (`docs/dco.md`).
- **Drift following.** At wires = 2 pairs time out after the 100 C ramp at every corner (11 at ss)
  and the ramp itself loses lock 5 times at ss (rows relock and tracking, pending at both loads for
  the supply steps): the stored rows' drift following with the slower TDC and the smaller fine range;
  the cause is not looked into yet (M-3).
- **Power.** 0.177 to 0.191 mW (+8 %, W-1): the divider (14.3 to 20.9 uW) and the TDC (5.2 to 7.2 uW)
  switch their wired nets every cycle; the DCO and the output buffer move by 4 % and 2 %.
- **Held:** duty (the buffer's skewed stage follows the ring's slower edges: within 0.25 points),
  bandwidth and peaking, the monitor, the logic.

### More figures (wires = 1 unless named)

| figure | plan / limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| DCO fine gain near 5 GHz (`dco.kfine_mhz`), wires = 1 / 2 | plan 6-8 MHz/LSB | 7.20 / 7.78 | 10.93 / 11.43 | 5.45 / 5.29 | W-1 |
| DCO fine range (`dco.fine_range_units`), wires = 1 / 2 | plan 1.8 at tt, >= 1.5 at ss | 1.80 / 1.58 | 1.72 / 1.61 | 2.18 / 2.01 | W-1 |
| DCO supply sensitivity (%/%), temperature coefficient (ppm/C) | - | 1.58, -1108 | 1.59, -380 | 1.41, -1578 | W-1 |
| TDC stage from its transfer (`model.meas_tdc_tau_ps`), wires = 1 / 2 | plan 6-9 ps | 7.15 / 10.21 | 10.86 / (lines 16.1) | 4.95 / 6.62 | M-3 (tt), W-1 (ss, ff; ss wires = 2 lines: docs/failures.md 62) |
| relock after calibration / after the 100 C ramp / after supply steps (ns), wires = 1 | <= 2000 | 661 / 1,167 / 10,000 (3 time-outs) | 564 / 869 / 1,247 | 832 / 1,177 / 10,000 (4) | M-3 (tt, ff), W-1 (ss) |
| the same, wires = 2 | <= 2000 | 556 / 10,000 / 10,000 (4 time-outs) | 464 / 10,000 (11 time-outs) / 1,080 | 652 / 10,000 / 10,000 (7) | M-3 |
| jitter at 5.0 GHz, 10 kHz-100 MHz, an estimate: total; ring thermal / ring flicker / quantization and dither / reference (ps) | <= 5 (stretch 4) | 4.14; 3.05 / 1.75 / 2.19 / 0.12 (wires = 2: 4.54; 2.75 / 1.83 / 3.11 / 0.12) | (5.77) | (3.12) | M-3 (tt, ff), W-1 (ss) |
| ring phase noise at 5 GHz: L(1 MHz) white FM (dBc/Hz), flicker corner | plan <= -83, <= 1 MHz | -78.96, 1.12 MHz (wires = 2: -79.01, 1.30 MHz) | -75.61, 0.54 MHz | -82.16, 2.13 MHz (wires = 2: -82.10, 2.23 MHz) | M-3 (tt, ff), W-1 (ss; ff wires = 2) |
| bandwidth at the ramp's end (gains not measured again) | plan 8-12 MHz | 13.8 .. 15.4 | 6.6 .. 7.3 | 14.3 .. 16.5 | M-3 (tt, ff), W-1 (ss) |
| duty mean at 2.5 / 3.75 / 5.0 GHz (40 seeds); sigma | - | 50.45 / 50.06 / 50.08 %; 0.93-1.01 % | 51.14 / 50.44 / 50.72 % | 49.86 / 49.52 / 49.97 % | W-1 |
| the ring node's own duty (ph0, at vdd/2) | - | 44.6-45.3 % | 44.0-46.0 % | 44.3-45.2 % | W-1 |
| whole loop (N = 20, preset codes, saturated start): lock time after `run`, TDC error over the last 32 cycles, mean period error; wires = 1 / 2 | - / <= 2 LSB / <= 0.1 % | 142.1 / 114.1 ns; 2 / 1 LSB; 0.010 / 0.0046 % | - | - | W-1 |
| the start: first TDC error, reference-to-divided phase; wires = 1 / 2 | saturated, >= 1.5 spans (168 ps) | -8 / -8; -230.2 / -155.5 ps | - | - | W-1 |
| loop power (analog supplies, locked): total; DCO / TDC / DIV / RETIME / OBUF (uW); wires = 1 | <= 32 mW | 0.177 mW; 69.2 / 5.2 / 14.3 / 5.8 / 82.2 | - | - | W-1 |
| the same, wires = 2 | <= 32 mW | 0.191 mW; 72.1 / 7.2 / 20.9 / 6.9 / 83.6 | - | - | W-1 |
| deterministic jitter, last 32 reference cycles at the lock step (4 ps): period rms / pp; TIE pp / rms; wires = 1 / 2 | noiseless run | 0.162 / 1.83 ps; 14.5 / 3.67 ps (wires = 2: 0.219 / 1.85; 11.6 / 2.25 ps) | - | - | W-1 |
| the same step's numerical floor (open-loop DCO, own deck, a lower bound), wires = 1 / 2 | - | 0.009 / 0.09 ps; 1.07 / 0.27 ps (0.023 / 0.23; 1.38 / 0.39 ps) | - | - | W-1 |
| whole-loop run time (`loop.sim_wall_s`), wires = 1 / 2 | plan 45 min | 57.1 / 52.4 min | - | - | W-1 |
| compare on the step 19 -> 20: trajectory error; transistor relock seen in 40 cycles; model relock | <= 20 % | 2.90 %; no; 312 ns (wires = 2: 2.87 %; no; 220 ns) | 6.54 %; no; 212 ns | no value: the deck aborts under trap (docs/failures.md, 53, 60) | M-3 (tt), W-1 (ss) |
| logic bench: failures, checks; gain normalization's worst G / tau error; monitor windows judged | 0; plan +-10 % | 0 of 54; 2.20 / 2.23 %; 215 | - | - | W-1 (both runs alike) |

The logic's power is not in `power_mw`: it comes from the OpenROAD flow, not built yet. The jitter
row is judged at tt only (specification); the ss and ff figures in brackets judge nothing. The TDC
step and block figures of the design notes (H-tdc, H-ringnoise) are in `docs/tdc.md` and
`docs/noise.md`.

Plots (`docs/plots/`, drawn by `docs/plots/plot.py`, each naming its run): `dco_tuning_tt.png`,
`lock_transient.png` (CI-2), `phase_noise_by_source.png` (CI-2's model at tt, an estimate),
`relock.png` (the previous issue's model run M-2 and CI-2's 19 -> 20 step), and
`dco_tuning_wires_tt.png` (W-1: the DCO's bands at tt at both wire loads, and their ratio).

## Commands

- `make lock`: the whole transistor loop at N = 20 at the typical corner (bench `loop`, through
  `signoff sim`); prints lock time, power, the deterministic jitter over the last 32 reference
  cycles and its numerical floor.
- `make test`: what CI runs (`.ci/run` calls it): builds and tests the C++ tools and the loop model
  (ctest), builds the d_cosim library, then runs the two sign-off runs side by side on the 8 cores, 4 each,
  `signoff run signoff/lomvar.toml -j 4` (the specification's wire load, folder
  `build/signoff/lomvar-w1/`) and `signoff run signoff/lomvar.toml -D wires=2 -j 4` (every local net's
  wire load doubled, folder `build/signoff/lomvar-w2/`), each over every bench and corner (the logic's
  bench included), and prints `signoff/pending` and both verdicts. At wires = 2 bench `compare` runs
  at tt only (CI's time; `signoff/pending`, model_trajectory).

Other targets: `make dco CORNER=ss` (one bench at one corner), `make tools`, `make model`,
`make rtl`, `make plots` (redraws `docs/plots/` from the last `make test`; needs matplotlib). One
bench at one corner: `signoff sim signoff/lomvar.toml BENCH --corner tt` (benches `dco`, `buffer`,
`model`, `compare`, `loop`, `logic`, and `tdc`, `div`, `obuf`, `ringnoise`, which judge no row).
The loop model alone: `build/model/lomvar_model --data DIR --out DIR --task all` on a corner's data
folder (`model/README.md`; a test corner is `tests/cases/model_tt`). Every bench is a plain deck in
`benches/`: its run folder holds the deck and the files the script wrote for it, and
`cd FOLDER && ngspice -b DECK.sp` reruns it.

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of machine, with the ASAP7
kit under `$PDK_ROOT`, ngspice 45, Verilator and Yosys). It judges every row of the specification
from the locked limits (`signoff/lomvar.limits.toml`, an unchanged copy of the lock) and the
project's benches (`signoff/lomvar.toml`). Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failing item stands in `signoff/pending` with its reason.

## Files

| folder | what |
|---|---|
| `spice/` | transistor blocks, one a file: leaves and the levels that join them (`spice/README.md`) |
| `rtl/` | the logic, its unit checks and the d_cosim wrapper (`rtl/README.md`) |
| `benches/` | bench scripts and decks; `benches/tables/` the ngspice sweeps the sizing tools read; `benches/behav/` bench-only behavioural blocks used while the loop was first closed |
| `tools/` | C++: the edge measurement (`tools/edges`), the DCO and TDC sizing tools |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | block notes (DCO, TDC, divider, buffer, the whole-loop deck `docs/loop.md`, ring noise `docs/noise.md`), the review table (`docs/review.md`), design failures (`docs/failures.md`), the second review (`docs/design_review.rst`), plots |
| `model/` | the C++ loop model around the Verilated logic (`model/README.md`) |
| `tests/` | `cases/`: test inputs the project writes; `fixtures/`: files taken from elsewhere (none yet) |
