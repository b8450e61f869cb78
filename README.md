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

The specification is built, with the DCO's supply regulator (this issue: plan section 2, the LDO
row; design review S1, L6, M1, M2, M4, N4, P2). The DCO runs from its own supply `vreg`, made by a
regulator (`spice/ldo.sp`: a two-stage amplifier and a 240-fin pass device, 300 pF of decoupling,
vref through a precharged 320 Hz filter; 11 FinFETs) from `vdco`; every bit the logic sends it comes
through a `vreg` driver, and the ring's outputs are restored to `vdd` after `ckd`'s and the output
buffer's first stages. The ring is 5/3 as wide as the first cut and the coarse unit 1.0 fF so the
range holds on 0.614 V at ss; the fine cell takes the inverted bit on its gates (one inverter a
bit). The regulator's bench `ldo` (run G-6) meets the plan's targets at every corner: dropout at
most 17.4 mV, the DCO's error for a 70 mV `vdd` step at most 0.036 % at DC and 0.038 % within
100 ns, `vreg`'s noise at most 5.60 nV/rtHz. The model takes the supply through the regulator as
measured at each corner and adds its noise as a jitter line of its own; the logic's band search
waits 1,024 `ckr` cycles after reset for the regulator to settle. The compare deck at ff runs
through its old abort points with a step guard (`docs/failures.md` 84), but a whole ff compare run
does not fit CI beside the rest, so CI runs compare at tt and ss (wires = 1) and tt (wires = 2).
Every row not met stands in `signoff/pending` with its best figure and its reason; the datasheet
(`docs/datasheet.md`, what a user reads first; section 4) lists them.

The last whole run, **R-4** (the clean-clone `.ci/run` of commit ae01201, 2026-12-21, empty HOME,
both sign-off runs side by side at 5 and 4 jobs), ran for 117 minutes and **failed** (exit 2; SIGNOFF
FAIL at both wire loads): the whole-loop bench reached the end of its run but was stopped by its
115-minute time-out before it printed its figures (rows `lock` and `power` got no value; about
22 s a simulated ns beside the rest), the compare bench at tt ran past its 100-minute time-out and
at ss aborted at 114 ps (`docs/failures.md` 89), and row `relock` missed at ff after the 100 C ramp,
which that commit's `signoff/pending` did not hold. Every other row was met or stood in
`signoff/pending` (16 of 25 items at wires = 1, 12 at wires = 2). The commits after it put the
relock row back, run compare at tt only, give compare 115 minutes and run the two sign-off runs at
4 + 4 jobs (one a core) so the whole-loop benches run at their own speed; they were not run as a
whole CI in the development session, and CI's 120 minutes are at risk with the regulator's devices
in every whole-loop deck (`signoff/pending`, loop_budget). Only SIGNOFF PASS is signed off.

### CI's minutes (run R-4, each bench's wall time with both runs side by side at 5 + 4 jobs)

| bench | wires = 1: tt / ss / ff (min) | wires = 2: tt / ss / ff (min) | core-minutes |
|---|---|---|---|
| loop | over 115 (time-out, at its run's end) | over 115 (time-out) | over 230 |
| compare | over 100 (time-out) / 29.5 (aborted at 114 ps) / not run | over 100 (time-out) / not run / not run | over 230 |
| model | 26.4 / 28.4 / 29.4 | 29.1 / 33.1 / 29.5 | 176 |
| buffer | 20.5 / 18.7 / 23.8 | 20.6 / 21.9 / 21.3 | 127 |
| dco | 11.7 / 13.2 / 14.8 | 9.3 / 8.8 / 9.3 | 67 |
| logic | 3.2 | not run | 3 |
| all | | | over 830 in 117 minutes (plan: 840 core-minutes, 105 minutes) |

The flow bench is not in CI (about 84 minutes on two cores, run F-5; `signoff/pending`, flow_budget).

## Results

Every row of the specification at every corner and both wire loads, with its limit, figure, margin
and the run that made it, and the figures a user needs besides (power by block, jitter by source,
the monitor's characterization, sequences and their times, plots): **`docs/datasheet.md`**.

| row | limit | where it stands (run R-4 unless named) |
|---|---|---|
| range_low, range_high, band_overlap | 2.5 GHz reached at ff, 5.0 GHz at ss, overlap >= 20 % | met at every corner, both wire loads (fmin at most 2.22 GHz at ff, fmax at least 6.31 GHz at ss with doubled wires, overlap at least 39.3 %) |
| bw_low, bw_high, peaking | 10 MHz +- 20 %, <= 2 dB | met (9.55-10.78 MHz, <= 1.28 dB) |
| relock | <= 2 us | met at tt and ss at both wire loads (worst 1,207 ns) and at every corner after calibration (<= 216 ns) and after the 70 mV supply steps (<= 236 ns); missed at ff after the 100 C ramp (2 / 4 pairs into or out of N = 10 time out, wires = 1 / 2) |
| jitter | <= 5 ps at tt (an estimate) | met: 4.02 ps (wires = 1; the regulator's line 0.83 ps), 4.46 ps (wires = 2); stretch 4 ps missed by 0.02 ps |
| duty_low, duty_high | 50 +- 5 % with mismatch | met at every corner, both wire loads, at vdd 0.665 V, the corner's and 0.735 V with vreg held (45.07-53.79 %) |
| power | <= 32 mW at 5 GHz, tt | no value in R-4 (the loop bench's time-out, above); R-3 before the regulator: 0.177 mW analog; the regulator adds 382 uW at tt (run G-6), the logic 1.13 mW (F-5): about 1.7 mW in all against 32 mW |
| monitor_detect, monitor_quiet, logic_monitor_* | 0.5 % within one race, no false flag | met (the logic's rows at wires = 1; not run at wires = 2, P4) |
| tracking | no loss of lock through drift | met at every corner, both wire loads: no loss through the 100 C ramp nor the supply steps 0.665 <-> 0.735 V (the DCO's regulator) |
| lock | the transistor loop locks at tt | no value in R-4 (the loop bench reached its run's end, 264.5 ns, but its 115-minute time-out stopped it before its figures); R-3 before the regulator: met at both wire loads |
| model_relock | model within 20 % of transistors | no value in R-4: compare at tt ran past its 100-minute time-out, at ss it aborted at 114 ps, ff is left out (CI's minutes); R-3 before the regulator: 3.86 % / 0.02 % at tt / ss |
| model_trajectory | model within 20 % of transistors | no value in R-4 (as model_relock); R-3 before the regulator: 1.18 % / 1.91 % at tt / ss |
| logic_bench, band_fail | 0 failures; band failure flagged | met at wires = 1 (57 checks); not run at wires = 2 (P4) |
| flow_failures, flow_setup, flow_hold, flow_violations | the logic through the ASAP7 flow at 250 MHz | met outside CI in F-5: 0 failed steps, 0 violations, setup +0.9 ps, hold +22.8 ps; not in CI (84 minutes on two cores, `signoff/pending`) |

Runs named here and in the datasheet: **R-4** is above; **G-6** the regulator's bench at tt, ss and ff on the committed cell (`docs/ldo.md`); **R-3** the previous issue's clean-clone run (commit 0a22bac, 82.8 minutes), **R-2** the one before (commit d252ed8); **R-1** the previous issue's clean-clone run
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
  prints `signoff/pending` and both verdicts. Bench `compare` runs at tt only at both wire loads, and
  the logic bench not at all at wires = 2 (it sees no analog wire load; design review P4;
  `signoff/pending`). The whole-loop bench `loop` runs its open-loop floor deck beside its loop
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
