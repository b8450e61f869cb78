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

The calibrated loop: the logic holds band search, gain normalization, tracking with stored rows
that follow drift, the frequency monitor, the start-up sequencer and a re-search after a lost lock
(`rtl/README.md`); the C++ loop model runs that logic, Verilated, around block tables that bench
`model` measures at each corner (`model/README.md`); benches `buffer` (duty over 40 seeds) and
`compare` (the whole transistor loop against the model on a ratio step 19 -> 20) are built, and
every bench is a plain ngspice deck (design review L5). Not built yet: the logic's OpenROAD flow,
the doubled-wire rerun, the monitor's characterization, the datasheet, and the DCO's regulator
(after the specification). Every unmet row stands in `signoff/pending` with its figure and reason.

The last whole run, CI-2 (the clean-clone `.ci/run` of this issue's final session, 80 minutes),
ended SIGNOFF FAIL: 16 of the 25 judged rows met, duty_low, tracking and the four flow rows failed
under their pending rows, and three failed without one: relock (time-outs after the 100 C ramp),
model_relock (no transistor relock within the compare run) and model_trajectory (the compare deck
lost a register write at ss and aborted at ff). Since CI-2: the stored rows follow a ramp (relock
met at tt and ss in run M-2, missed at ff after a supply step), the compare deck's writes start 1 ns
later (ss), a deck whose trap start aborts runs again with its supplies ramped (at ff it then
aborts at 75.8 ns), and relock, model_relock and model_trajectory stand in `signoff/pending`.
No whole run of the final commit finished in the session that made it; the ss and ff compare runs
of the final benches are run CMP below.

## Results

Each figure names the run that made it. Limits are the specification's.

Runs named below: **CI-2** is the clean-clone run of `.ci/run` of 2026-12-20 (this issue's final
session; `signoff run signoff/lomvar.toml -j 8`, folder `build/signoff/lomvar-w1/`, per-corner
figures in `build/signoff/lomvar-w1/spec/BENCH/CORNER/command.log`); **CI-1** the first issue's
clean-clone run; **H-*** `signoff sim` runs of single benches made while the blocks were designed,
named in the block notes under `docs/`; **M-2** is the loop model of the final commit's logic
(`build/model/lomvar_model --task all`) on the corner tables that CI-2's bench `model` measured
(the same measurements, so the same figures bench `model` prints with this logic), 2026-12-20. The
logic changed after CI-2 only in how stored rows follow drift (docs/failures.md, 54-57); the model's
bandwidth, peaking, jitter and monitor figures are the same in CI-2 and M-2. **CMP** is the compare
step of `benches/model.py` (its `compare()`: the model's calibrated state, `benches/loop.py
--compare` on transistors, the model on the same step) run at ss and ff with the final benches and
logic on the corner tables and state CI-2 measured (a session check outside signoff, 2026-12-20).

Plots (`docs/plots/`, drawn by `docs/plots/plot.py`, each naming its run): `dco_tuning_tt.png`,
`lock_transient.png` (CI-2), `phase_noise_by_source.png` (CI-2's model at tt, an estimate),
`relock.png` (M-2's 110 pairs in each condition at tt, and CI-2's 19 -> 20 step at tt on transistors
and on the model).

| row / figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low: `dco.fmin_ghz` | <= 2.5 GHz | 1.308 | 0.774 | 2.144 | CI-2 |
| range_high: `dco.fmax_ghz` | >= 5.0 GHz | 8.309 | 6.122 | 11.10 | CI-2 |
| band_overlap: `dco.overlap_min_pct` | >= 20 % | 38.3 | 36.0 | 52.1 | CI-2 |
| DCO fine gain near 5 GHz (`dco.kfine_mhz`) | plan 6-8 MHz/LSB | 7.28 | 11.13 | 5.49 | CI-2 |
| DCO fine range (`dco.fine_range_units`) | plan 1.8 at tt, >= 1.5 at ss | 1.80 | 1.73 | 2.17 | CI-2 |
| DCO supply sensitivity, temperature coefficient | - | 1.58 %/%, -1112 ppm/C | 1.58, -382 | 1.41, -1583 | CI-2 |
| bw_low / bw_high: `model.bw_min_mhz` .. `bw_max_mhz` (N = 10, 15, 20, after the logic's own calibration) | 8 .. 12 MHz | 9.79 .. 10.02 | 9.93 .. 10.39 | 10.04 .. 10.06 | CI-2 |
| peaking: `model.peaking_max_db` | <= 2.0 dB | 1.27 | 1.29 | 1.20 | CI-2 |
| relock: `model.relock_max_ns` (110 pairs after calibration, after a 100 C ramp, after supply steps) | <= 2000 ns | 1900 | 1167 | 10000 (7 time-outs after 0.735 -> 0.665 V) | M-2 |
| of which after calibration / after the ramp / after supply steps | - | 772 / 1151 / 1900 | 548 / 769 / 1167 | 844 / 1712 / 10000 | M-2 |
| relock with the logic CI-2 ran (before the drift-following repair, docs/failures.md 47, 54-57) | - | 10000 | 10000 | 10000 | CI-2 |
| jitter: `model.jitter_rms_ps` (5.0 GHz, 10 kHz-100 MHz, an estimate) | <= 5 ps (stretch 4) | 4.01 | (5.66) | (3.04) | CI-2 |
| of which ring thermal / ring flicker / quantization and dither / reference | - | 3.02 / 1.72 / 2.00 / 0.12 ps | - | - | CI-2 |
| monitor_detect: `model.monitor_detect_races` (0.5 %, loop running and held) | <= 1 race | 1 | 1 | 1 | CI-2 |
| monitor_quiet: `model.monitor_false_flags` (210 windows, 13 ratio changes, noise on) | 0 | 0 | 0 | 0 | CI-2 |
| tracking: `model.drift_lock_losses` (ramp + supply steps, N = 10, 15, 20) | 0 | 3 (0 + 3) | 6 (0 + 6) | 6 (0 + 6) | M-2 |
| bandwidth at the ramp's end (`bw_ramp_end_min/max_mhz`), gains not measured again | plan 8-12 MHz | 14.2 .. 16.2 | 6.5 .. 7.5 | 14.2 .. 16.6 | M-2 |
| duty_low / duty_high: `buffer.duty_lo_pct` / `duty_hi_pct` (40 seeds, 2.5/3.75/5 GHz) | >= 45 % / <= 55 % | 40.95 / 47.74 | 39.05 / 48.01 | 41.37 / 47.60 | CI-2 |
| lock: `loop.locked` (N = 20, preset codes, start saturated at -8 LSB / -312 ps) | 1 | 1 | - | - | CI-2 |
| lock time after the loop starts (`loop.lock_ns`); TDC error over the last 32 cycles (`e_max_abs_lsb`) | - / <= 2 LSB | 150.1 ns; 1 LSB | - | - | CI-2 |
| mean output period error (`period_err_pct`) | <= 0.1 % | 0.005 % | - | - | CI-2 |
| power: `loop.power_mw` (analog supplies, locked) | <= 32 mW | 0.175 (DCO 68.2, TDC 5.2, DIV 14.3, RETIME 5.8, OBUF 81.7 uW) | - | - | CI-2 |
| deterministic jitter, last 32 reference cycles at the lock step (4 ps): period rms / pp; TIE pp / rms | noiseless run | 0.236 / 1.87 ps; 11.3 / 2.60 ps | - | - | CI-2 |
| the same step's numerical floor (open-loop DCO, own deck, a lower bound) | - | 0.031 / 0.31 ps; 1.11 / 0.34 ps | - | - | CI-2 |
| whole-loop run time (`loop.sim_wall_s`) | plan 45 min | 67.7 min | - | - | CI-2 |
| model_trajectory: `compare.traj_err_pct` (19 -> 20, 40 cycles after the step) | <= 20 % | 5.75 | 5.27 | no value: the deck aborts under trap (58 ps; 75.8 ns with ramped supplies) | CI-2 (tt), CMP (ss, ff) |
| model_relock: `compare.relock_err_pct` | <= 20 % | no value: the transistor loop had not relocked 40 cycles (160 ns) after the step; the model relocks in 340 ns | no value: no transistor relock in the run; model 208 ns | no value (the deck aborts) | CI-2 (tt), CMP (ss, ff) |
| logic_bench: `logic.failures` | 0 | 0 (54 checks) | - | - | CI-2 |
| band_fail: `logic.range_fail_flagged` | 1 | 1 | - | - | CI-2 |
| logic_monitor_detect / logic_monitor_quiet | <= 1 race / 0 | 1 / 0 (215 windows) | - | - | CI-2 |
| gain normalization: worst G and tau error (logic bench's loop) | plan +-10 % | 2.20 % / 2.23 % | - | - | CI-2 |
| ring phase noise at 5 GHz: L(1 MHz) white FM, flicker corner | plan <= -83 dBc/Hz, <= 1 MHz | -78.95, 1.12 MHz | -75.85, 0.85 MHz | -82.16, 2.13 MHz | H-ringnoise (`docs/noise.md`) |
| TDC step / span / zero offset | plan 6-9 ps | 7.2 / 108 / -3.0 ps | 10.8 / 162 / -1.5 ps | 5.0 / 75 / -3.0 ps | H-tdc (`docs/tdc.md`) |

The logic's power is not in `power_mw`: it comes from the OpenROAD flow, not built yet. The jitter
row is judged at tt only (specification); the ss and ff figures in brackets judge nothing.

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
