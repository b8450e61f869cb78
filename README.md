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
flow takes about 84 minutes on two cores and is not in CI (`make flow`; `docs/flow.md`). Relock
after calibration is 83-209 ns for every pair at every corner (296-661 ns before), and the model
relocks with the transistors after a ratio step within 0.02 % at ss and 3.86 % at tt (wires = 1;
6.25 % at tt with doubled wires): the model's step starts from the phase the transistors started
at, and its DCO table is measured with the off coarse units' nets settled (`docs/failures.md`
78-80). Every row not met stands in `signoff/pending` with its best figure and its reason; the
datasheet (`docs/datasheet.md`, what a user reads first; section 4) lists them.

The last whole run, **R-3** (the clean-clone `.ci/run` of commit 0a22bac, 2026-12-21, empty HOME,
both sign-off runs side by side at 5 and 4 jobs), passed (exit 0) in 82.8 minutes: both runs ended
SIGNOFF OPEN (17 of 25 specification items met at wires = 1, 13 at wires = 2, where the logic bench
is left out: design review P4), every failing item standing in `signoff/pending`. Only SIGNOFF PASS
is signed off. The wires = 1 run took 80.8 minutes and the doubled one 81.4, within the plan's 105,
and the benches 683 core-minutes, within its 840 (design review P4). The margins table of the
datasheet (section 4) is R-3's. The previous whole run, R-2 (commit d252ed8, 4 + 4 jobs), took 116
minutes.

### CI's minutes (run R-3, each bench's wall time with both runs side by side)

| bench | wires = 1: tt / ss / ff (min) | wires = 2: tt / ss / ff (min) | core-minutes |
|---|---|---|---|
| loop | 80.8 | 81.4 | 162 |
| compare | 76.6 / 69.7 / 40.2 (ff aborts) | 76.7 / not run / not run | 263 |
| model | 20.0 / 21.4 / 17.4 | 21.7 / 27.9 / 19.4 | 128 |
| buffer | 14.5 / 13.3 / 12.9 | 14.8 / 14.1 / 15.1 | 85 |
| dco | 7.2 / 6.8 / 7.0 | 7.9 / 7.8 / 6.1 | 43 |
| logic | 2.4 | not run | 2 |
| all | | | 683 (plan: at most 840) |

The flow bench is not in CI (about 84 minutes on two cores, run F-5; `signoff/pending`, flow_budget).

## Results

Every row of the specification at every corner and both wire loads, with its limit, figure, margin
and the run that made it, and the figures a user needs besides (power by block, jitter by source,
the monitor's characterization, sequences and their times, plots): **`docs/datasheet.md`**.

| row | limit | where it stands (run R-3 unless named) |
|---|---|---|
| range_low, range_high, band_overlap | 2.5 GHz reached at ff, 5.0 GHz at ss, overlap >= 20 % | met at every corner, both wire loads (least margin: overlap 7.0 points at ss, wires = 2) |
| bw_low, bw_high, peaking | 10 MHz +- 20 %, <= 2 dB | met (9.79-10.98 MHz, <= 1.31 dB) |
| relock | <= 2 us | met at ss with wires = 1 (987 ns); after calibration every pair within 145-209 ns worst at every corner; after the 100 C ramp within 516-1,191 ns but at ss with doubled wires (2 of 110 pairs time out: unmet after three recorded attempts); after 70 mV supply steps pairs time out at tt and ff (waits for the DCO's regulator) |
| jitter | <= 5 ps at tt (an estimate) | met: 4.13 ps (wires = 1), 4.50 ps (wires = 2); stretch 4 ps missed |
| duty_low, duty_high | 50 +- 5 % with mismatch | met at every corner, both wire loads (46.7-54.4 %) |
| power | <= 32 mW at 5 GHz, tt | met: 0.177 mW analog plus 1.13 mW logic (routed, its own activity, run F-5), 1.31 mW |
| monitor_detect, monitor_quiet, logic_monitor_* | 0.5 % within one race, no false flag | met (the logic's rows at wires = 1; not run at wires = 2, P4) |
| tracking | no loss of lock through drift | the 100 C ramp: met at every corner, both wire loads; supply steps lose lock (waits for the regulator) |
| lock | the transistor loop locks at tt | met at both wire loads (130 / 142 ns) |
| model_relock | model within 20 % of transistors | met at tt and ss: 3.86 % and 0.02 % (wires = 1; transistors 104.1 and 124.0 ns), 6.25 % at tt (wires = 2); no value at ff (the deck aborts) nor at ss and ff with doubled wires (CI's time) |
| model_trajectory | model within 20 % of transistors | 1.18 % (tt), 1.91 % (ss) at wires = 1, 2.88 % (tt) at wires = 2; no value at ff nor at ss and ff with doubled wires (CI's time) |
| logic_bench, band_fail | 0 failures; band failure flagged | met at wires = 1 (56 checks); not run at wires = 2 (P4) |
| flow_failures, flow_setup, flow_hold, flow_violations | the logic through the ASAP7 flow at 250 MHz | met outside CI in F-5: 0 failed steps, 0 violations, setup +0.9 ps, hold +22.8 ps; not in CI (84 minutes on two cores, `signoff/pending`) |

Runs named here and in the datasheet: **R-3** and **R-2** are above; **R-1** the previous issue's clean-clone run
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
