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

The specification is built but for the DCO's supply regulator, the next issue (plan section 10,
step 6), which rows relock and tracking need at supply steps. This issue (the logic within its
budget and its ratio change realigned, plan sections 5 and 6; design review N1-N6, P1-P4) rebuilt
the logic's storage and arithmetic: the per-ratio table is one array read through one row index,
with a live copy of the running row, MEAS of the last calibration, gain normalization on one serial
multiplier-divider; a ratio change loads row N' in one `ckr` cycle and the divider's first period
after it is N - 4, so the first divided edge at N' lands on its reference edge. The logic is 16,501
ASAP7 cells after synthesis (run S-3; 27,184 before; the plan's 3,000 stays out of reach with the
table in flops, `signoff/pending` logic_size). Its routed run F-5 meets the four flow rows (no failed
step, no violation, setup +0.9 ps, hold +22.8 ps) and draws 1.13 mW with its own activity, but the
flow takes about 84 minutes on two cores and is not in CI (`make flow`; `docs/flow.md`). Relock after calibration is 83-216 ns for every pair at every corner
(296-661 ns before), and the transistors now relock within the compare run (model_relock met at tt,
20.09 % at ss). Every row not met stands in `signoff/pending` with its best figure and its reason;
the datasheet (`docs/datasheet.md`, what a user reads first; section 4) lists them.

The last whole run, **R-2** (the clean-clone `.ci/run` of commit d252ed8, 2026-12-21, empty HOME,
both sign-off runs side by side at 4 jobs each), passed in 116 minutes: both runs ended SIGNOFF OPEN
(17 of 25 specification items met at wires = 1, 13 at wires = 2, where the logic bench is left out:
design review P4), every failing item standing in `signoff/pending`. Only SIGNOFF PASS is signed off.
R-2 took over the plan's 105 minutes (`signoff/pending`, ci_budget): the wires = 1 run, with the
compare bench at three corners, ended about 20 minutes after the doubled one, so `make test` now
gives it 5 jobs and the doubled run 4 (not yet measured in a whole run). The margins table of the
datasheet (section 4) is R-2's.

### CI's minutes (run R-2, each bench's wall time with both runs side by side)

| bench | wires = 1: tt / ss / ff (min) | wires = 2: tt / ss / ff (min) | core-minutes |
|---|---|---|---|
| compare | 87 / 81 / 44 (ff aborts) | 88 / not run / not run | 300 |
| loop | 98 | 96 | 194 |
| model | 21 / 21 / 18 | 24 / 31 / 21 | 136 |
| buffer | 16 / 17 / 17 | 18 / 18 / 19 | 105 |
| dco | 9 / 9 / 9 | 10 / 9 / 9 | 55 |
| logic | 3 | not run | 3 |
| all | | | 793 (plan: at most 840) |

## Results

Every row of the specification at every corner and both wire loads, with its limit, figure, margin
and the run that made it, and the figures a user needs besides (power by block, jitter by source,
the monitor's characterization, sequences and their times, plots): **`docs/datasheet.md`**.

| row | limit | where it stands (run R-2 unless named) |
|---|---|---|
| range_low, range_high, band_overlap | 2.5 GHz reached at ff, 5.0 GHz at ss, overlap >= 20 % | met at every corner, both wire loads (least margin: overlap 7.0 points at ss, wires = 2) |
| bw_low, bw_high, peaking | 10 MHz +- 20 %, <= 2 dB | met (9.60-11.13 MHz, <= 1.28 dB) |
| relock | <= 2 us | met at ss with wires = 1 (987 ns); after calibration every pair within 145-216 ns worst at every corner; after the 100 C ramp within 515-1,175 ns but at ss with doubled wires (2 of 110 pairs time out: unmet after three recorded attempts); after 70 mV supply steps pairs time out at tt and ff (waits for the DCO's regulator) |
| jitter | <= 5 ps at tt (an estimate) | met: 4.10 ps (wires = 1), 4.57 ps (wires = 2); stretch 4 ps missed |
| duty_low, duty_high | 50 +- 5 % with mismatch | met at every corner, both wire loads (46.7-54.4 %) |
| power | <= 32 mW at 5 GHz, tt | met: 0.177 mW analog plus 1.13 mW logic (routed, its own activity, run F-5), 1.31 mW |
| monitor_detect, monitor_quiet, logic_monitor_* | 0.5 % within one race, no false flag | met (the logic's rows at wires = 1; not run at wires = 2, P4) |
| tracking | no loss of lock through drift | the 100 C ramp: met at every corner, both wire loads; supply steps lose lock (waits for the regulator) |
| lock | the transistor loop locks at tt | met at both wire loads (130 / 142 ns) |
| model_relock | model within 20 % of transistors | met at tt: 7.39 % (wires = 1), 19.39 % (wires = 2); 20.09 % at ss (transistors 100.0 ns, model 120.1 ns); no value at ff (the deck aborts) |
| model_trajectory | model within 20 % of transistors | 1.92 % (tt), 4.66 % (ss) at wires = 1, 5.50 % (tt) at wires = 2; no value at ff nor at ss and ff with doubled wires (CI's time) |
| logic_bench, band_fail | 0 failures; band failure flagged | met at wires = 1 (56 checks); not run at wires = 2 (P4) |
| flow_failures, flow_setup, flow_hold, flow_violations | the logic through the ASAP7 flow at 250 MHz | met outside CI in F-5: 0 failed steps, 0 violations, setup +0.9 ps, hold +22.8 ps; not in CI (84 minutes on two cores, `signoff/pending`) |

Runs named here and in the datasheet: **R-2** is above; **R-1** the previous issue's clean-clone run
(commit c1f02ae, 102.6 minutes); **M-4** are `signoff sim ... model` at all six corner and wire-load
pairs on commit 1c4b9dc (the analog blocks as landed), 2026-12-21 (development session); **D-3** is
the loop model of commit 373ddfa on M-4's tables; **C-1** is `signoff sim ... compare --corner tt` on
commit ad0d52d; **S-2** the flow's synthesis of commit 373ddfa; **F-2** and **F-3** the flow on the
logic of commits 3dd2f8f (stopped in detailed route) and 1cf8eb5 (routed), two cores; **S-3** the
flow's synthesis of commit 0b57ab2; **F-5** and **F-6** the flow on that logic with the
configuration of commit bbb28c6 (F-6 at 40 % utilisation), `bash benches/flow.sh --out DIR`, two
cores, routed; **H-1** `signoff sim` of the model and compare benches at tt and ss with the DCO
table's settled start (commits e8db764, c1095b6), **H-2** the compare bench's model part from the
transistors' start phase on H-1's transistor runs (commit 7be2e30); **A-1** the
model's activity read by OpenSTA on a synthesis of commit ad0d52d; **L-1**, **W-1**, **M-3**, **D-2**,
**P-1**, **LB-1**, **F-1**, **CI-2** are the previous issues' runs (the datasheet's list of runs), and
**H-*** single-bench runs named in the block notes under `docs/`. Figures from development runs were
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
yet: about 84 minutes on two cores, run F-5), `make tools`,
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
| `flow/` | the logic's ASAP7 OpenROAD flow: `config.mk`, the constraints `constraint.sdc` and the repair after the tree `post_cts.tcl` (`docs/flow.md`) |
| `model/` | the C++ loop model around the Verilated logic (`model/README.md`) |
| `tests/` | `cases/`: test inputs the project writes; `fixtures/`: files taken from elsewhere (none yet) |
