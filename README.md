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

The specification is built: the transistor blocks, the calibrated logic, the C++ loop model, the
benches at every corner and at both wire loads, the logic's OpenROAD flow, the monitor's
characterization and the datasheet (`docs/datasheet.md`, what a user reads first). Not built: the
DCO's supply regulator, which comes after the specification (plan section 10). Every row of the
specification not met stands in `signoff/pending` with its best figure and its reason; the
datasheet (section 4) lists them.

The last whole run, **R-1** (the clean-clone `.ci/run` of commit c1f02ae, 2026-12-21, both sign-off
runs side by side, empty HOME), passed in 102.6 minutes: both runs ended SIGNOFF OPEN (17 of 25
specification items met in each; relock, tracking, model_relock, model_trajectory and the four flow
rows open, each standing in `signoff/pending`). Only SIGNOFF PASS is signed off. The margins table of
the datasheet (section 4) is R-1's. R-1 took over the plan's 100 minutes (the whole-loop bench, 78
minutes at wires = 1 with the first run that measures its start; `signoff/pending`, ci_budget).

## Results

Every row of the specification at every corner and both wire loads, with its limit, figure, margin
and the run that made it, and the figures a user needs besides (power by block, jitter by source,
the monitor's characterization, sequences and their times, plots): **`docs/datasheet.md`**.

| row | limit | where it stands |
|---|---|---|
| range_low, range_high, band_overlap | 2.5 GHz reached at ff, 5.0 GHz at ss, overlap >= 20 % | met at every corner, both wire loads (least margin: overlap 7.0 points at ss, wires = 2; W-1) |
| bw_low, bw_high, peaking | 10 MHz +- 20 %, <= 2 dB | met (9.70-10.98 MHz, <= 1.31 dB; D-2) |
| relock | <= 2 us | met after calibration and the 100 C ramp but at ss with doubled wires (2 of 110 pairs after the ramp: unmet after three recorded attempts); after 70 mV supply steps pairs time out (waits for the DCO's regulator) |
| jitter | <= 5 ps at tt (an estimate) | met: 4.14 ps (wires = 1), 4.54 ps (wires = 2); stretch 4 ps missed (D-2) |
| duty_low, duty_high | 50 +- 5 % with mismatch | met at every corner, both wire loads (46.7-54.4 %; W-1) |
| power | <= 32 mW at 5 GHz, tt | met: 0.177 mW analog (L-1) plus about 3.98 mW logic (an estimate on the flow's design before detailed route, F-1), 4.16 mW |
| monitor_detect, monitor_quiet, logic_monitor_* | 0.5 % within one race, no false flag | met (D-2, LB-1) |
| tracking | no loss of lock through drift | the 100 C ramp: met at every corner, both wire loads; supply steps lose lock (waits for the regulator; D-2) |
| lock | the transistor loop locks at tt | met at both wire loads (130 / 142 ns; L-1) |
| model_relock | model within 20 % of transistors | no value: the transistor run ends before its relock (compare_budget) |
| model_trajectory | model within 20 % of transistors | 2.90 % (tt), 6.54 % (ss) at wires = 1, 2.87 % (tt) at wires = 2; no value at ff (the deck aborts) nor at ss and ff with doubled wires (CI's time) |
| logic_bench, band_fail | 0 failures; band failure flagged | met (LB-1, W-1) |
| flow_failures, flow_setup, flow_hold, flow_violations | the logic through the ASAP7 flow at 250 MHz | not met yet: the flow is built (`make flow`, `docs/flow.md`) but no routed run has finished (over 85 minutes on two cores, so it is not in CI yet), and the final logic misses 2.5 ns by 144.5 ps at the floorplan (F-1 and the final logic's synthesis) |

Runs named here and in the datasheet: **R-1** is above; **W-1** is the clean-clone `.ci/run` of 2026-12-20 (commit
99ed060; `signoff run signoff/lomvar.toml -j 4` and `-D wires=2 -j 4` side by side); **M-3** are
`signoff sim` runs of benches `model` and `compare` on the previous issue's final benches, 2026-12-20
(development session; the model at all six corner and wire-load pairs, compare at tt at both wire
loads); **D-2** is the loop model of commit 5ef93c7 (the final logic, `lomvar_model --task all`) on
M-3's six corner tables, 2026-12-21; **L-1** are `signoff sim ... loop --corner tt` at both wire loads
with the start step measured in the run, 2026-12-21; **LB-1** is the logic bench on commit 5ef93c7's
logic, 2026-12-21; **P-1** are `signoff sim ... dco` at each corner, 2026-12-21; **F-1** is the logic of commit
92263fb through the flow (`bash benches/flow.sh`, two cores, 2026-12-21) to detailed route's first pass;
**CI-2** is the previous issue's clean-clone run (wires = 1); **H-*** are single-bench runs made while
the blocks were designed, named in the block notes under `docs/`. Figures from development runs were
made on a machine shared with other runs.

## Commands

- `make lock`: the whole transistor loop at N = 20 at the typical corner (bench `loop`, through
  `signoff sim`); prints lock time, power, the deterministic jitter over the last 32 reference
  cycles and its numerical floor.
- `make test`: what CI runs (`.ci/run` calls it): builds and tests the C++ tools and the loop model
  (ctest), builds the d_cosim library, then runs the two sign-off runs side by side on the 8 cores, with 5 and 4 jobs,
  `signoff run signoff/lomvar.toml -j 5` (the specification's wire load, folder
  `build/signoff/lomvar-w1/`) and `signoff run signoff/lomvar.toml -D wires=2 -j 4` (every local net's
  wire load doubled, folder `build/signoff/lomvar-w2/`), each over every bench and corner, and
  prints `signoff/pending` and both verdicts. At wires = 2 bench `compare` runs at tt only and the
  logic bench not at all (it sees no analog wire load; design review P4; `signoff/pending`).

Other targets: `make dco CORNER=ss` (one bench at one corner), `make flow` (the logic through the
ASAP7 OpenROAD flow with its power from the model's own switching, `docs/flow.md`; not in `make test`
yet: over an hour on two cores, runs F-2 and F-3), `make tools`,
`make model`, `make rtl`, `make plots` (redraws `docs/plots/` from the last `make test`; needs matplotlib). One
bench at one corner: `signoff sim signoff/lomvar.toml BENCH --corner tt` (benches `dco`, `buffer`,
`model`, `compare`, `loop`, `logic`, and `tdc`, `div`, `obuf`, `ringnoise`, which judge no row).
The loop model alone: `build/model/lomvar_model --data DIR --out DIR --task all` on a corner's data
folder (`model/README.md`; a test corner is `tests/cases/model_tt`). Every bench is a plain deck in
`benches/`: its run folder holds the deck and the files the script wrote for it, and
`cd FOLDER && ngspice -b DECK.sp` reruns it.

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of machine, with the ASAP7
kit under `$PDK_ROOT`, ngspice 45, Verilator and Yosys; the flow needs OpenROAD-flow-scripts in
`$FLOW_HOME`). It judges every row of the specification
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
| `docs/` | the datasheet (`docs/datasheet.md`), block notes (DCO, TDC, divider, buffer, the whole-loop deck `docs/loop.md`, ring noise `docs/noise.md`, the monitor `docs/monitor.md`, the flow `docs/flow.md`), the review table (`docs/review.md`), design failures (`docs/failures.md`), the second review (`docs/design_review.rst`), plots |
| `flow/` | the logic's ASAP7 OpenROAD flow: `config.mk` and the constraints `constraint.sdc` (`docs/flow.md`) |
| `model/` | the C++ loop model around the Verilated logic (`model/README.md`) |
| `tests/` | `cases/`: test inputs the project writes; `fixtures/`: files taken from elsewhere (none yet) |
