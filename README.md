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

The specification is built, with the DCO's supply regulator (plan section 2, the LDO row; design
review S1, L6, M1, M2, M4, N4, P2). The DCO runs from its own supply `vreg`, made by a regulator
(`spice/ldo.sp`: a two-stage amplifier and a 240-fin pass device, 300 pF of decoupling, vref through
a precharged 320 Hz filter; 11 FinFETs) from `vdco`; every bit the logic sends it comes through a
`vreg` driver, and the ring's outputs are restored to `vdd` after `ckd`'s and the output buffer's
first stages. The ring is 5/3 as wide as the first cut and the coarse unit 1.0 fF so the range holds
on 0.614 V at ss. The regulator's bench `ldo` (run G-6) meets the plan's targets at every corner:
dropout at most 17.4 mV, the DCO's error for a 70 mV `vdd` step at most 0.036 % at DC and 0.038 %
within 100 ns, `vreg`'s noise at most 5.60 nV/rtHz. The model takes the supply through the
regulator as measured at each corner and adds its noise as a jitter line of its own; the logic's
band search waits 1,024 `ckr` cycles after reset for the regulator to settle.

The last whole run, **R-6** (the clean-clone `.ci/run` of commit 1b762a3, 2026-12-22, empty HOME,
both sign-off runs side by side at 4 + 4 jobs), exited 0 in 81.1 minutes with SIGNOFF OPEN at both
wire loads (19 of 25 spec items met at wires = 1, 15 at wires = 2; every other item stands in
`signoff/pending`). This issue brought the comparison of the model with transistors to every corner
CI's frame holds (design review Q1, Q9): the compare deck writes its table on a bench clock and ends
four cycles after the lock flag (146-178 ns of deck, not 237.5), the compare bench measures only the
tables the model's step reads, and the model's `vreg` is the regulator's under the running DCO, not
its DC point under a load model (`docs/failures.md` 95). Rows `model_relock` and `model_trajectory`
are met at tt and ss with wires = 1 (4.00 % and 0.006 %; trajectories 0.92 % and 1.03 %) and at tt
with doubled wires (3.58 %, 1.02 %); at ff the transistor deck aborts at 44.35 ns on the kit's
devices' internal nodes (seventh recorded attempt, `docs/failures.md` 96), and compare at ss and ff
with doubled wires is what CI's frame gives up. The whole transistor loop locks at tt (145.3 /
145.3 ns after `run`) drawing 0.567 / 0.581 mW. Open: compare at ff, the flow outside CI, the
logic's size and power, the regulator's FinFET precharge switch (built, and taken back out:
`docs/failures.md` 101) and its release by the logic, and the plan's budgets of the loop, compare and
model benches, the buffer bench at wires = 2 and the DCO bench at ff (`signoff/pending`; the datasheet's section 4 lists each row not met). Only SIGNOFF
PASS is signed off.

### CI's minutes (run R-6, each bench's wall time with both runs side by side at 4 + 4 jobs)

| bench | wires = 1: tt / ss / ff (min) | wires = 2: tt / ss / ff (min) | core-minutes | plan a corner |
|---|---|---|---|---|
| loop (245.5 ns of deck; s a simulated ns) | 66.6 (15.8) | 71.3 (16.9) | 156 (the floor deck's 9 minutes beside each) | 45 |
| compare (tables, then the deck: its span at its s a simulated ns) | 53.1 (13.8; 146.4 ns at 16.1) / 59.4 (15.2; 178.4 ns at 14.9) / 28.1 (13.7; aborted at 44.35 ns) | 57.0 (14.4; 158.5 ns at 16.1) / not run / not run | 198 | 45 |
| model | 20.7 / 21.1 / 19.4 | 23.7 / 28.0 / 21.8 | 135 | 15 |
| buffer | 5.7 / 5.4 / 5.6 | 7.0 / 6.4 / 7.2 | 37 | 6 |
| dco | 4.4 / 3.8 / 7.4 | 5.5 / 4.6 / 5.4 | 31 | 6 |
| logic | 2.1 | not run | 2 | 3 |
| all | 79.6 (the run) | 71.3 (the run) | about 560, and the build's 1.5 minutes | 840 core-minutes, 105 minutes |

The durations are read from each bench folder's files (`command.log.cmd` written at the start,
`command.log` at the end); the decks' own seconds a simulated ns are the benches' `s_per_sim_ns`
figures. The flow bench is not in CI (about 84 minutes on two cores, run F-5; `signoff/pending`,
flow_budget).

## Results

Every row of the specification at every corner and both wire loads, with its limit, figure, margin
and the run that made it, and the figures a user needs besides (power by block, jitter by source,
the monitor's characterization, sequences and their times, plots): **`docs/datasheet.md`**.

| row | limit | where it stands (run R-6 unless named) |
|---|---|---|
| range_low, range_high, band_overlap | 2.5 GHz reached at ff, 5.0 GHz at ss, overlap >= 20 % | met at every corner, both wire loads (fmin at most 2.22 GHz at ff, fmax at least 6.30 GHz at ss with doubled wires, overlap at least 39.5 %) |
| bw_low, bw_high, peaking | 10 MHz +- 20 %, <= 2 dB | met (9.70-11.08 MHz, <= 1.28 dB) |
| relock | <= 2 us | met at every corner, both wire loads: after calibration <= 208 ns, after the 70 mV supply steps <= 228 ns, after the 100 C ramp <= 932 ns (wires = 1) and 1,696 ns (wires = 2, ff); stretch 0.5 us missed after the ramp |
| jitter | <= 5 ps at tt (an estimate) | met: 4.13 ps (wires = 1; the regulator's line 0.89 ps), 4.40 ps (wires = 2); stretch 4 ps missed |
| duty_low, duty_high | 50 +- 5 % with mismatch | met at every corner, both wire loads, at vdd 0.665 V, the corner's and 0.735 V with vreg held (45.08-53.81 %) |
| power | <= 32 mW at 5 GHz, tt | met: 0.567 mW analog with the regulator (0.581 mW with doubled wires); with the logic's 1.13 mW (F-5) about 1.70 mW |
| monitor_detect, monitor_quiet, logic_monitor_* | 0.5 % within one race, no false flag | met (the logic's rows at wires = 1; not run at wires = 2, P4) |
| tracking | no loss of lock through drift | met at every corner, both wire loads: no loss through the 100 C ramp nor the supply steps 0.665 <-> 0.735 V |
| lock | the transistor loop locks at tt | met at both wire loads: lock flag 145.3 ns after `run` at both from a saturated start, TDC error within 1 LSB over the last 32 cycles |
| model_relock | model within 20 % of transistors | met at tt and ss with wires = 1 (4.00 %: transistors 100.15 ns, model 96.14 ns; 0.006 %: 131.98 / 131.97 ns) and at tt with wires = 2 (3.58 %: 112.16 / 108.15 ns); no value at ff (the transistor deck aborts at 44.35 ns, `docs/failures.md` 96) nor at ss and ff with wires = 2 (CI's frame) |
| model_trajectory | model within 20 % of transistors | met at tt and ss: 0.92 % / 1.03 % (wires = 1), 1.02 % at tt (wires = 2); no value at ff, nor at ss and ff with wires = 2 |
| logic_bench, band_fail | 0 failures; band failure flagged | met at wires = 1; not run at wires = 2 (P4) |
| flow_failures, flow_setup, flow_hold, flow_violations | the logic through the ASAP7 flow at 250 MHz | met outside CI in F-5: 0 failed steps, 0 violations, setup +0.9 ps, hold +22.8 ps; not in CI (84 minutes on two cores, `signoff/pending`); the logic changed since F-5 (`docs/failures.md` 92) was not run through the flow again |

Runs named here and in the datasheet: **R-6** is above; **R-6a** the clean-clone run of commit 1b82a6e, stopped by hand after 23 minutes (its compare at ff failed on the regulator's DC point with the FinFET precharge switch, `docs/failures.md` 101); **CK-1** to **CK-8** the compare deck's development runs (`docs/loop.md`, Compare mode); **R-5** the clean-clone run of commit 76356e4 (2026-12-22, 84.1 minutes, SIGNOFF OPEN); **R-4** the clean-clone run of commit ae01201 (2026-12-21, 117 minutes, SIGNOFF FAIL: the whole-loop and compare benches past their time-outs, `docs/failures.md` 89); **G-6** the regulator's bench at tt, ss and ff on the committed cell (`docs/ldo.md`); **L-2** the whole-loop bench at tt at both wire loads in the development session (`docs/loop.md`); **R-3** the previous issue's clean-clone run (commit 0a22bac, 82.8 minutes), **R-2** the one before (commit d252ed8); **R-1** the previous issue's clean-clone run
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
  (ctest), builds the d_cosim library, then runs the two sign-off runs side by side on the 8 cores, with 4 jobs each,
  `signoff run signoff/lomvar.toml -j 4` (the specification's wire load, folder
  `build/signoff/lomvar-w1/`) and `signoff run signoff/lomvar.toml -D wires=2 -j 4` (every local net's
  wire load doubled, folder `build/signoff/lomvar-w2/`), each over every bench and corner, and
  prints `signoff/pending` and both verdicts. Bench `compare` runs at tt, ss and ff at wires = 1
  and at tt at wires = 2 (its ss and ff at wires = 2 fail and stand in `signoff/pending`: CI's
  frame), and the logic bench not at all at wires = 2 (it sees no analog wire load; design review
  P4; `signoff/pending`). The whole-loop bench `loop` runs its open-loop floor deck beside its loop
  deck, so it holds two cores for the floor's few minutes.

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
