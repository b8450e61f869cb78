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

This is the first whole loop: every block is a transistor first cut, the logic holds the loop
filter, lock detection, registers and watchdogs, and the whole transistor loop locks at 5.0 GHz at
the typical corner. Band search, gain normalization, tracking, the frequency monitor, the start-up
sequencer, the C++ loop model, the buffer bench and the logic's OpenROAD flow are not built yet;
every row they judge stands in `signoff/pending` with its reason, so sign-off is meant to end
SIGNOFF OPEN. The last whole run (CI-1 below) ended SIGNOFF FAIL on one item, the unit guard on
`power_mw`, fixed since; no whole run of the present commit finished in the session that made it.

## Results

Each figure names the run that made it. "CI" is `make test` (`signoff run signoff/lomvar.toml -j 8`);
its per-corner figures are in `build/signoff/lomvar/spec/`. Limits are the specification's.

Runs named below: **CI-1** is the clean-clone run of `.ci/run` on 2026-12-20 (`signoff run
signoff/lomvar.toml -j 8`, loop bench at 70 reference cycles; it ended SIGNOFF FAIL only because
signoff read `power_mw` = 0.1751 as a figure without its unit prefix, since fixed with `as_printed`;
the loop bench now runs 60 cycles, whose last 32 in that run's trajectory stay within 1 LSB).
**H-*** are `signoff sim` runs of the block benches made while the blocks were designed (2026-12-20),
named in the block notes under `docs/`.

| row / figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low: `dco.fmin_ghz` | <= 2.5 GHz | 1.308 | 0.774 | 2.144 | CI-1 |
| range_high: `dco.fmax_ghz` | >= 5.0 GHz | 8.309 | 6.122 | 11.10 | CI-1 |
| band_overlap: `dco.overlap_min_pct` | >= 20 % | 38.3 | 36.0 | 52.1 | CI-1 |
| DCO fine gain near 5 GHz (`dco.kfine_mhz`) | plan 6-8 MHz/LSB | 7.28 | 11.13 | 5.49 | CI-1 |
| DCO fine range (`dco.fine_range_units`) | plan 1.8 at tt, >= 1.5 at ss | 1.80 | 1.73 | 2.18 | CI-1 |
| DCO carries 7->8, 15->16, 31->32 (% of f) | - | 4.91, 3.56, 2.34 | 5.71, 3.99, 2.53 | 4.20, 3.15, 2.13 | CI-1 |
| DCO supply sensitivity (`dco.dfdv_pct_pct`) | - | 1.58 | 1.58 | 1.41 | CI-1 |
| DCO temperature coefficient (`dco.dfdt_ppm_c`) | - | -1113 | -382 | -1583 | CI-1 |
| lock: `loop.locked` (N = 20, from saturation) | 1 | 1 | - | - | CI-1 |
| lock time after the loop starts (`loop.lock_ns`) | - | 134.1 ns | - | - | CI-1 |
| first TDC error / phase (`start_err_lsb`, `start_phase_ps`) | saturated, >= 1.5 spans | -8 / -324 ps | - | - | CI-1 |
| TDC error over the last 32 cycles (`e_max_abs_lsb`) | <= 2 LSB | 1 | - | - | CI-1 |
| mean output period error (`period_err_pct`) | <= 0.1 % | 0.001 % | - | - | CI-1 |
| power: `loop.power_mw` (analog supplies, locked) | <= 32 mW | 0.175 | - | - | CI-1 |
| of which DCO / TDC / DIV / RETIME / OBUF | - | 68.2 / 5.3 / 14.3 / 5.8 / 81.6 uW | - | - | CI-1 |
| deterministic jitter, last reference cycle: period rms / c2c rms / pp | noiseless run, RJ = 0 | 0.0013 / 0.0013 / 0.0060 ps | - | - | CI-1 |
| logic_bench: `logic.failures` | 0 | 0 (33 checks) | - | - | CI-1 |
| TDC step / span / zero offset | plan 6-9 ps | 7.2 / 108 / -3.0 ps | 10.8 / 162 / -1.5 ps | 5.0 / 75 / -3.0 ps | H-tdc (`docs/tdc.md`) |
| divider: N = 10..20 at 5 and 6 GHz; highest clock | right up to 1.2 f_max | all right; 14.25 GHz | all right; 9.5 GHz | all right; >= 20 GHz | H-div (`docs/div.md`) |
| output buffer duty, mean +- 3 sigma over 20 seeds | plan 50 +- 3 % | 48.4-51.5 % | 47.8-51.6 % | 48.7-51.5 % | H-obuf (`docs/obuf.md`) |

The logic's power is not in `power_mw`: it comes from the OpenROAD flow, which is not built yet.
The jitter figures are deterministic (a noiseless run) and cover only the last reference cycle
(20 DCO cycles); the integrated-jitter row is judged on the model, not built yet. Every other row
of the specification stands in `signoff/pending`.

## Commands

- `make lock`: the whole transistor loop at N = 20 at the typical corner (bench `loop`, through
  `signoff sim`); prints lock time, power and the edge tool's jitter figures.
- `make test`: what CI runs (`.ci/run` calls it): builds and tests the C++ tools (ctest), runs the
  logic's unit checks and builds the d_cosim library, then `signoff run signoff/lomvar.toml -j 8`
  over every bench and corner, and prints `signoff/pending`.

Other targets: `make dco CORNER=ss` (one bench at one corner), `make tools`, `make rtl`,
`make plots` (redraws `docs/plots/` from run folders; needs matplotlib). The block benches `tdc`
and `div` judge no row, so `signoff run` leaves them out; run them with
`signoff sim signoff/lomvar.toml tdc --corner tt` (or `div`, at any corner).

While working, `python3 benches/loop.py --out DIR --blocks dco=behav,tdc=behav,...` runs the loop
stand-alone at tt with any block swapped for its bench-only behavioural model (`benches/behav/`).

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
| `docs/` | block notes, the review table (`docs/review.md`), design failures (`docs/failures.md`), the second review (`docs/design_review.rst`), plots |
| `model/` | the C++ loop model (not built yet) |
