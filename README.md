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

The last whole run, **R-11** (the clean-clone `.ci/run` of commit aa979df, 2026-12-24, empty HOME,
both sign-off runs side by side at 4 + 4 jobs), exited 0 in 110 minutes with SIGNOFF OPEN at both
wire loads (20 of 26 spec items met at wires = 1, 15 at wires = 2; every other item stands in
`signoff/pending`; the commits after aa979df change documents and `signoff/pending` only). The
output duty holds 50 +- 5 % with mismatch at the codes the loop runs (band search's band,
calibration's fine code and the tracker's hop-threshold codes at 2.5, 3.75 and 5.0 GHz) at 0.665,
0.70 and 0.735 V at every corner and both wire loads (45.87-54.26 %): ph0's fine cells load both its
edges alike (`dco_fcell0`, with the fixed load `dco_fload`) and OBUF is 8/8, 12/25, 18/18, 54/54
(`docs/obuf.md`, `docs/dco.md`). The loop filter leaves its integrator as it is on a pull-in's
saturated samples (design review Q12), and the whole transistor loop locks at tt (133.13 / 125.22
ns after `run`, every error within 1 LSB) drawing 0.576 / 0.590 mW. The logic elaborates in Icarus
and passes a four-state reset test there (row `logic_reset_x`); the datasheet states the `vdd`
ramp or `vref` order that the regulator's precharge needs (section 11). The per-ratio table is a
standard-cell memory (704 of the kit's latches behind 55 row-field clock gates, one write register,
a valid bit a row and field); the flow's synthesis gives 12,810 cells (run S-6) against the plan's
3,000; the flow bench runs the logic of commit 1c4371b in 49 minutes on two cores (run FL-4, its
four rows met), but the present logic's detailed route runs about twice as slowly a pass (run
FT-1, stopped after 77 minutes), so the flow is still outside CI. `model_relock` is met at tt at
both wire loads (3.84 % and 4.01 %) and at ss with wires = 1 (0.014 %); at ff the compare deck
aborts as before (`docs/failures.md` 96). Open: the flow in CI, the logic's size and routed power,
compare at ff, the regulator's FinFET precharge switch and its release by the logic, CI's frame
and the benches' plan budgets (`signoff/pending`; the datasheet's section 4 lists each row not
met).
Only SIGNOFF PASS is signed off.

### CI's minutes (run R-11, each bench's wall time with both runs side by side at 4 + 4 jobs)

| bench | wires = 1: tt / ss / ff (min) | wires = 2: tt / ss / ff (min) | core-minutes | plan a corner |
|---|---|---|---|---|
| loop (245.5 ns of deck; s a simulated ns) | 81.4 (19.3) | 85.7 (20.3) | 167 (the floor deck's 12.1-12.6 minutes beside each) | 45 |
| compare (tables, then the deck: its span at its s a simulated ns) | 65.1 (18.7; 150.4 ns at 18.4) / 65.9 (20.7; 158.5 ns at 17.0) / 31.4 (19.6; aborted) | 69.1 (19.9; 146.4 ns at 20.1) / not run / not run | 231 | 45 |
| model | 28.3 / 28.7 / 29.5 | 33.5 / 36.4 / 29.4 | 186 | 15 |
| buffer (nine code points a seed, three supplies) | 20.0 / 18.3 / 20.6 | 20.5 / 18.0 / 22.1 | 120 | 6 |
| dco | 5.8 / 4.7 / 5.0 | 5.3 / 5.1 / 6.1 | 32 | 6 |
| logic (from the zero start, from Verilator's random reset, and the four-state reset test in Icarus) | 8.5 | not run | 8 | 3 |
| all | 107.4 (the run's spec checks) | 85.7 | about 770, and the build's 2 minutes | 840 core-minutes, 105 minutes |

The durations are read from each bench folder's files (`command.log.cmd` written at the start,
`command.log` at the end); the decks' own seconds a simulated ns are the benches' `s_per_sim_ns`
figures. For its first 35 minutes the machine also ran four development benches of the same
session (the whole-loop, model, buffer and DCO benches at one corner each, 1-2 cores each). A
second clean-clone run with nothing else on the machine (R-12, commit 4f73a82, started 22:39) was
no faster: at 99 minutes its wires = 1 run still had the buffer, model, DCO and logic benches to
run, as R-11's had at 91; its wires = 2 run took 100.3 minutes (R-11: 85.7), and its wires = 1 run was still in the logic bench at 126 minutes, past CI's 120-minute stop. The wires = 1 run's 107.4
minutes are over the plan's 105 on their own (pending Q8). The flow bench is not in CI: 49 minutes on two cores for
the logic of commit 1c4371b (run FL-4), and the present logic was still in detailed route after
77 minutes (run FT-1; `signoff/pending`, flow_budget; `docs/flow.md`).

## Results

Every row of the specification at every corner and both wire loads, with its limit, figure, margin
and the run that made it, and the figures a user needs besides (power by block, jitter by source,
the monitor's characterization, sequences and their times, plots): **`docs/datasheet.md`**.

| row | limit | where it stands (run R-11 unless named) |
|---|---|---|
| range_low, range_high, band_overlap | 2.5 GHz reached at ff, 5.0 GHz at ss, overlap >= 20 % | met at every corner, both wire loads (fmin at most 2.20 GHz at ff, fmax at least 6.04 GHz at ss with doubled wires, overlap at least 33.8 %) |
| bw_low, bw_high, peaking | 10 MHz +- 20 %, <= 2 dB | met (9.67-10.86 MHz, <= 1.30 dB) |
| relock | <= 2 us | met at every corner, both wire loads: after calibration at most 175.9 ns, after the 70 mV supply steps at most 184.3 ns, after the 100 C ramp at most 1,076.6 ns (wires = 1, ff) and 1,124.6 ns (wires = 2, ff); stretch 0.5 us missed after the ramp |
| jitter | <= 5 ps at tt (an estimate) | met: 4.03 ps (wires = 1), 4.44 ps (wires = 2); stretch 4 ps missed |
| duty_low, duty_high | 50 +- 5 % with mismatch, at the codes the loop runs and vdd 0.665 / 0.70 / 0.735 V | met at every corner and both wire loads: mean - 3 sigma at least 45.87 % (ff, wires = 2), mean + 3 sigma at most 54.26 % (ss, wires = 2) (`docs/obuf.md`) |
| power | <= 32 mW at 5 GHz, tt | met: 0.576 mW analog with the regulator (0.590 mW with doubled wires); the present logic not measured routed (FT-1 stopped), 1.48 mW for the logic of commit 1c4371b (FL-4) |
| monitor_detect, monitor_quiet, logic_monitor_* | 0.5 % within one race, no false flag | met (the logic's rows at wires = 1; not run at wires = 2, P4) |
| tracking | no loss of lock through drift | met at every corner, both wire loads: no loss through the 100 C ramp nor the supply steps 0.665 <-> 0.735 V |
| lock | the transistor loop locks at tt | met at both wire loads: lock flag 133.13 / 125.22 ns after `run` from a saturated start, TDC error within 1 LSB over the last 32 cycles |
| model_relock | model within 20 % of transistors | met at tt with wires = 1 (3.84 %: transistors 104.04 ns, model 108.04 ns) and with wires = 2 (4.01 %: 100.09 / 96.08 ns), and at ss with wires = 1 (0.014 %: 112.10 / 112.08 ns); no value at ff (the deck aborts, `docs/failures.md` 96), nor at ss and ff with wires = 2 (CI's frame) |
| model_trajectory | model within 20 % of transistors | met at tt: 1.08 % (wires = 1), 1.00 % (wires = 2); at ss with wires = 1: 1.54 %; no value at ff, nor at ss and ff with wires = 2 |
| logic_bench, band_fail, logic_reset_x | 0 failures; band failure flagged; no unknown output after reset (Icarus, four-state) | met at wires = 1 (`reset_x_outputs` 0); not run at wires = 2 (P4) |
| flow_failures, flow_setup, flow_hold, flow_violations | the logic through the ASAP7 flow at 250 MHz | met outside CI on the logic of commit 1c4371b in FL-4 (0 failed steps, 0 violations, setup +9.4 ps, hold +20.7 ps) and on older logic in F-5; not in CI: FL-4 took 49 minutes on two cores, and the present logic (the table in latches behind clock gates, 12,810 cells) was still in detailed route after 77 minutes (FT-1; `signoff/pending`) |

Runs named here and in the datasheet: **R-11** is above; **R-10** the clean-clone `.ci/run` of commit b9865b6 (issue 32's fifth attempt, 2026-12-24, not on main: its model bench at ss with doubled wires stopped on its regulator DC check, `docs/failures.md` 110); **DX-7** the DCO and OBUF at static codes on a development harness deck, 2026-12-24 (`docs/dco.md`, `docs/obuf.md`); **R-8** the clean-clone `.ci/run` of commit eaa41c8, 2026-12-24, 87 minutes, exit 0 (the circuit before issue 32's fix); **DU-4** the buffer bench at every corner and both wire loads on the circuit before issue 32's fix, 2026-12-24 (development session; R-8's duty figures to the digit; `docs/obuf.md`); **DU-0** to **DU-3**, **DX-1** to **DX-6**, **DK-1**, **DR-1**, **DR-2**, **DL-1** and **DL-2** the duty's development runs of 2026-12-23 and 24 (`docs/failures.md` 110: DL-1 the whole transistor loop at tt on the circuit before the fix, 145.3 ns, DL-2 on the fix's DCO without the filter's conditional integration); **R-7** the clean-clone `.ci/run` of commit 52f9039, 2026-12-23, 82.6 minutes (a first CI run of commit e84df70 with the flow bench in was stopped after 11 minutes); **R-6** the clean-clone `.ci/run` of commit 1b762a3, 2026-12-22, 81.1 minutes; **S-6** the flow's synthesis of commit 498e64b, **FL-4** the flow bench on the logic of commit 1c4371b and **FT-1** on the merged logic of issue 20 (stopped in detailed route), two cores, 2026-12-23 (`docs/flow.md`); **R-6a** the clean-clone run of commit 1b82a6e, stopped by hand after 23 minutes (its compare at ff failed on the regulator's DC point with the FinFET precharge switch, `docs/failures.md` 101); **CK-1** to **CK-8** the compare deck's development runs (`docs/loop.md`, Compare mode); **R-5** the clean-clone run of commit 76356e4 (2026-12-22, 84.1 minutes, SIGNOFF OPEN); **R-4** the clean-clone run of commit ae01201 (2026-12-21, 117 minutes, SIGNOFF FAIL: the whole-loop and compare benches past their time-outs, `docs/failures.md` 89); **G-6** the regulator's bench at tt, ss and ff on the committed cell (`docs/ldo.md`); **L-2** the whole-loop bench at tt at both wire loads in the development session (`docs/loop.md`); **R-3** the previous issue's clean-clone run (commit 0a22bac, 82.8 minutes), **R-2** the one before (commit d252ed8); **R-1** the previous issue's clean-clone run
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
yet: 49 minutes on two cores for the logic of commit 1c4371b, run FL-4, and more than 77 for the
present logic, run FT-1), `make tools`,
`make model`, `make rtl`, `make plots` (redraws `docs/plots/` from the last `make test`; needs matplotlib). One
bench at one corner: `signoff sim signoff/lomvar.toml BENCH --corner tt` (benches `dco`, `buffer`,
`model`, `compare`, `loop`, `logic`, and `tdc`, `div`, `obuf`, `ringnoise`, which judge no row).
The loop model alone: `build/model/lomvar_model --data DIR --out DIR --task all` on a corner's data
folder (`model/README.md`; a test corner is `tests/cases/model_tt`). Every bench is a plain deck in
`benches/`: its run folder holds the deck and the files the script wrote for it, and
`cd FOLDER && ngspice -b DECK.sp` reruns it.

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of machine, with the ASAP7
kit under `$PDK_ROOT`, ngspice 45, Verilator, Yosys and Icarus Verilog 13 (the logic bench's
four-state reset test); the flow needs OpenROAD-flow-scripts in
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
