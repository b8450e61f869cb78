# The logic through the ASAP7 OpenROAD flow (bench `flow`)

Lomvar's loop logic, `lomvar_core` (`rtl/*.sv`, the cosim wrappers in `rtl/cosim/` left out), taken
through OpenROAD-flow-scripts (ORFS, `$FLOW_HOME`) on ASAP7 at 250 MHz, from SystemVerilog to a
routed, filled layout, then timed with the routed parasitics. Plan: Lomvar architecture, sections 2
(the logic's row), 6 and 8; the design review's R12. Files: `flow/config.mk`, `flow/constraint.sdc`,
`benches/flow.sh` (the bench), `docs/plots/plot_flow.py` (the layout picture).

## What the bench does

`bash benches/flow.sh` (under signoff, into `$SIGNOFF_DIR`; by hand `--out DIR`) runs from the
repository's root:

1. ORFS's `make` with `DESIGN_CONFIG=flow/config.mk` and `WORK_HOME` = the run folder, so logs,
   objects, reports and results of two runs side by side never share a folder. Steps, each a make
   target: `synth`, `floorplan`, `place`, `cts`, `route` (global route, detailed route, fill),
   `finish` (final report, GDS). `NUM_CORES` is `LOMVAR_FLOW_CORES`, 2 when unset. A failed step
   stops the flow; it and every step after it count in `failures`.
2. After the tree (`POST_CTS_TCL`, `flow/post_cts.tcl`, as 'signoff help
   closing' asks): `::clock_tree_built` set, the SDC read again (its port budgets then count from
   the built tree's mean clock arrival), clocks propagated, `repair_timing_helper` (setup and hold,
   at both corners), `detailed_placement`, `check_placement`, then the global router's layer
   capacity for the next step (M2 0.65, M3 0.5; "Configuration"). The flow's own repair after the
   tree is off (`SKIP_CTS_REPAIR_TIMING = 1`).
3. The logic's activity in use (design review N5; "Power from the logic's own switching"
   below): the loop model is built into the run folder (`cmake -S model -B RUN/activity/build`,
   target `lomvar_model_saif` only) and its task `activity` writes `RUN/activity/lomvar_core.saif`
   on the committed test corner `tests/cases/model_tt`. The bench makes its own file, also with
   `--reread` (benches share no results).
4. One OpenROAD session a corner on `6_final.odb` with `6_final.sdc` and the flow's
   `6_final.spef` (OpenRCX with the platform's rules), one corner's Liberty loaded at a time:
   setup at the slow corner (ASAP7 SS, 0.63 V, 100 C), hold at the fast corner (FF, 0.77 V, 0 C),
   power at the typical corner (TT, 0.7 V, 25 C), first at OpenSTA's default activity, then with
   the model's activity read onto the netlist.
5. A session on `6_final.odb` that counts cells (fill and decap, tap, and the rest), sums the
   standard-cell area (fill and tap aside), runs `check_antennas`, and the stand-in for LVS below.
   DRC violations left after detailed route come from the route step's metric
   (`detailedroute__route__drc_errors`), global-route overflow from the last `Total` line of the
   global-route log.

Figures (stdout, `name = number`): `failures`, `setup_slack_ns`, `hold_slack_ns`, `violations`
(= `drc_violations` + `grt_overflow` + `antenna_violations`, each also printed), `cells`,
`fill_cells`, `tap_cells`, `area_um2`, `power_mw` (from the model's activity),
`power_default_mw` (OpenSTA's default activity, the figure `power_mw` was before),
`activity_window_us`, `activity_annotated_share`, `activity_annotated_pins`,
`lvs_standin_errors`, `flow_wall_s`. A missing report, a figure that does not parse or an STA
session that fails adds to `failures`, and the script exits 1; so do a failed model build or run,
a missing activity file, a failed `read_saif`, and an annotated share below 0.9. Logs and reports
stay in the run folder (`make_STEP.log`, `sta_slow.rpt`, `sta_fast.rpt` with the worst paths,
`sta_typ.rpt` the power table from the model's activity, `sta_typ_default.rpt` at the default
activity, `sta_typ_annotation.rpt` OpenSTA's annotation count and the registers not taken from
the file, `activity/` the model's build, log, figures and both SAIF files, `db_checks.log`).

`--reread` reads a finished run folder again without running ORFS (no `flow_wall_s`).

The picture: `$PYTHON_EXE docs/plots/plot_flow.py RUN_FOLDER "RUN NAME"` draws
`docs/plots/logic_routed.png` from the run's `6_final.gds` with the klayout module and the
platform's layer properties (metals and vias shown, the cells' front-end layers hidden).

## Configuration (`flow/config.mk`) and why

- `SYNTH_HDL_FRONTEND = slang`: ORFS's `scripts/synth_preamble.tcl` then calls `read_slang`, which
  is built into this Yosys: no `-m slang` and no plugin path were needed, nothing else was set.
  Its arguments are ORFS's own (`-D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions
  --top lomvar_core`); `SYNTH_SLANG_ARGS` stays empty. `VERILOG_FILES` = `rtl/*.sv` only.
- `CORNER = WC`: synthesis maps against the slow Liberty. `CORNERS = slow fast` with
  `SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)`, `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)`: every OpenROAD
  step repairs both.
- `ASAP7_USE_VT = RVT LVT SLVT` (RVT primary): see "Timing" below.
- `ABC_AREA = 1`: the cell count binds more than speed (the speed script gave 28,011 cells against
  27,279, and the same slow-corner slack within 0.14 ns at the floorplan).
- `CORE_UTILIZATION = 50`, square, 2 um margin.
- `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`,
  `PLACE_DENSITY = 0.70` (0.60 before): a site of space each side of every cell. Abutted, the
  cells' M1 pins form long groups whose access patterns the router works out jointly, and pin
  access (run by global route and again by detailed route) took 4.6 minutes each time on two
  cores (FL-1); padded, 0.6 minutes (FL-2). The padding adds about a quarter to the cells' area;
  0.70 keeps the placer's spread over the same 50 % core. Detailed route's first pass was no
  shorter (13.4 against 12.5 minutes, 3,782 against 3,979 violations): the gain is pin access.
- `SKIP_REPORT_METRICS = 1`: no timing and design reports at the end of each ORFS step; the
  bench's own sessions on the routed design give every figure. It cut floorplan and placement
  from 2.3 and 5.0 minutes (F-5) to 1.5 and 2.8 (FL-1), and the final report from 3.1 to 1.3.
  It also keeps `report_checks` away from a clock gated by an input ahead of the port budgets'
  reference pin, which 'signoff help closing' says never ends, and which the clock gates of
  `rtl/cg_icg.sv` can make.
- Global route's layer capacity (`flow/post_cts.tcl`, last lines): M2 0.65 and M3 0.5 held back,
  M4-M7 the platform's 0.25. The floorplan sets 0.25 on M2-M7 (the platform's `fastroute.tcl`)
  and the value lives in the database, so setting it at the end of the tree's step is what global
  route reads (checked: `getLayerAdjustment` on the routed database). At 0.25 the global router
  put 39 % of M2's and 34 % of M3's tracks to use and left M4 at 10 %, M5 at 3 %; the violations
  detailed route has to repair are at the cells' pins on M1-M3. Held back, M2's demand was 27,756
  (the global router's units) instead of 44,134 and M4 and M5 took the rest, with no overflow;
  detailed route's first two passes left 3,154 and 231 violations instead of 3,782 and 441, and
  it took 33.7 minutes instead of 37.8 (FL-3 against FL-2).
- `REMOVE_ABC_BUFFERS = 1`, `GPL_TIMING_DRIVEN = 0`, `GPL_ROUTABILITY_DRIVEN = 0`,
  `SKIP_INCREMENTAL_REPAIR = 1`: the floorplan's setup repair, timing- and routability-driven
  placement and the repair after global route are left out to save time; the repair after the
  tree (`flow/post_cts.tcl`) alone left setup and hold met after routing in F-5 (below). Synthesis
  to the end of global route took 19 minutes on two cores there, against F-3's 49.
- `HOLD_SLACK_MARGIN = 20` (ps): the repair leaves 20 ps at the fast corner for the change from
  the placement's parasitics to the routed ones. `SETUP_SLACK_MARGIN = 0`.
- Seeds: ORFS's placement and routing draw none by default (`OR_SEED` unset); the run is
  deterministic for a given thread count.

## Constraints (`flow/constraint.sdc`, ps and fF)

| item | value | reason |
|---|---|---|
| `ckr` | 2,500 ps | R12: a `ckr` cycle can be one DCO period short during band search (about 1.2 ns at the slowest band at ss) |
| `ref` | 4,000 ps | the 250 MHz reference |
| `div_clk` | 909 ps | the fastest divided clock band search can reach: the DCO's highest measured frequency over the corners, 11.00 GHz at ff (DCO bench, run W-1, wires = 1), over N = 10: 1.10 GHz, 909.09 ps rounded down |
| clock groups | asynchronous, three groups | every crossing is a two-flop synchronizer or a Gray count through two flops a bit; the deliberate single-flop exceptions (the freshness toggle's capture flop in `tdc_decode`; watchdog (a)'s take of `div_clk`'s toggle and watchdog (b)'s reference toggle on the reference's falling edge) have no fixed phase to time against |
| `rst_n` | false path | asserts asynchronously; released through `sync2` in the `ckr` and `ref` domains (recovery and removal timed from the synchronizers); the `div_clk` flops release while `div_clk` is stopped |
| `reg_we`, `reg_addr`, `reg_wdata` | in, max 1,000, min 0 ps on `ckr` | from the chip's `ckr`-timed register interface: 40 % of the cycle |
| `tdc_q` | in, max 1,700, min 0 ps on `ckr` | the TDC's flops switch at the divided edge, about 1.6 ns after a `ckr` edge when locked; anywhere in band search |
| `coarse`, `fine_th`, `div_p`, `div_s`, `div_hold` | out, max 1,000, min 0 ps on `ckr` | settled 1 ns before the next edge for the DCO's bank drivers and the divider |
| `reg_rdata`, `locked`, `fault` | out, max 1,000, min 0 ps on `ckr` | the register interface; `reg_addr` to `reg_rdata` has 500 ps |
| ports | driver BUFx2, load 3 fF | a small buffer outside; the analog blocks' bit drivers or the register interface and some wire |
| uncertainty | 20 ps setup | the DCO-retimed clocks' jitter; hold takes the propagated tree as it is |

The port budgets use `at_mean_arrival` from the kit's sign-off helper (`/opt/signoff/sdc.tcl`):
before the tree plainly `-clock ckr`, after it with the register nearest the mean arrival as
reference pin. The port `ref` is the escaped identifier `\ref ` in the RTL; Yosys writes it as
`\ref ` in `1_2_yosys.v`, and OpenDB and OpenSTA name it `ref`, so the SDC says `[get_ports ref]`
(checked in `1_synth.sdc` and `2_floorplan.sdc` of the runs below). The one negative-edge flop
(`u_div_ctrl.hold_n`) is timed as OpenSTA sees it: `hold_p` to `hold_n` is a half cycle (1,250 ps),
and `hold_n` reaches `div_hold` and, through STATUS[11], `reg_rdata[11]` from the falling edge.

## Timing

Runs (all `bash benches/flow.sh --out build/h12/RUN` or ORFS's make on the same configuration,
2026-12-21, development session, NUM_CORES 1 or 2; the folders are under `build/h12/`). **F-1** is
run4 below, on the logic of commit 92263fb (before the filter's signed carry, commit 5ef93c7):

| run | cells | what it showed |
|---|---|---|
| synthesis only, RVT, area script | 27,279 (3,312 um2; 2,702 flops, all DFFASRHQNx1) | the count against the plan's 3,000 |
| the same, speed script | 28,011 (3,467 um2) | -975 ps at the floorplan against -1,110 ps: the mapping is not the cause |
| run1, RVT only (stopped in the tree's repair) | | worst setup after the tree -0.96 ns, 409 endpoints, all in `ckr` through the loop filter |
| try3, RVT + LVT (stopped in the tree's repair) | 27,215 | -0.108 ns after 650 repair iterations, 124 endpoints, still `fine_th` |
| run4, RVT + LVT + SLVT | 27,250 after synthesis, 29,797 placed | after the global route's repair, in the flow's two-corner session: one setup path left, -23 ps (`reg_rdata[11]`, below); hold repaired with 49 buffers at the tree, none needed after the global route; overflow 0; 0 antenna violations (`check_antennas` on `5_1_grt.odb`); a single-corner slow STA of `5_1_grt.odb` with placement parasitics +0.5 ps, fast +8.8 ps, typical power 3.98 mW; detailed route unfinished at the deadline (below) |

The path that sets the period is real, in the RTL: at the slow corner (SS, 0.63 V, 100 C) the
`ckr` path from the running ratio (`u_sequencer.run_n`) through the per-ratio table's Kp
multiplexer, the 16 x 3 multiplier, the 27-bit sum `y = I - Kp*e`, the sigma-delta's 16-bit
add, the clamp to 0..63 and the thermometer into the `fine_th` flops took 3.55 ns on RVT
cells (wire-load estimate at the floorplan); from `tdc_decode`'s e register alone 2.85 ns,
against 2.44 ns required. 2.5 ns is R12's period and was not loosened. The kit's faster
threshold variants close it: with LVT and SLVT beside RVT, synthesis and the resizer's VT swap
put 3,642 SLVT and 247 LVT cells on it (of 27,250 after synthesis), and after the tree and the
global route's repair the worst setup path was no longer there.

The RTL at commit 626d41d (the filter's sigma-delta carry as a signed term, commit 5ef93c7, landed
while run4 ran) was taken through synthesis and the floorplan only (`build/h12/synth_final`,
ORFS make on this configuration, NUM_CORES 1): 27,184 cells (3,309 um2); the floorplan's repair
ended at -165 ps, 84 endpoints, and a single-corner slow STA of its floorplan gives the same
family of path, `u_sequencer.run_n[1]` to `fine_th[3]`, 2,586 ps, -144.5 ps. Its routed figures
were not made before the deadline.

What was left after the global route's repair (run4, the flow's two-corner session): one path,
`u_div_ctrl.hold_n` (the negative-edge flop) through STATUS[11] (`div_hold`) and the read
multiplexer to `reg_rdata[11]`, -23 ps. It starts on `ckr`'s falling edge by design, so it has
half a cycle less the 1,000 ps output budget: about 250 ps for the flop and six gates. It is a real
path under the stated budget; the fix belongs to the RTL or to the register interface's budget (see
"Not done").


## Power from the logic's own switching

The design review's N5: OpenSTA's default activity (0.1 transitions a cycle at every data input,
propagated) is not the logic's use, in which the per-ratio table and the registers hardly switch
and the loop path switches every `ckr` cycle. The bench therefore takes the activity from the
logic itself, as the loop model runs it.

**The window** (model/README.md, task `activity`): the logic calibrates itself on the test
corner (3.4 ms, not recorded), then, every noise source on and tracking on, the SAIF records
100 us locked at N = 20, a change to N = 15 and back (each followed by 20 us), and the temperature
ramp of task `drift` up to the first tracking hop and 20 us after it: 313.5 us, 78,387 reference
cycles on `tests/cases/model_tt`. The test corner's tables are the first cut's figures, not a new
simulation; the logic's switching depends on them only through the codes it runs at.

**Onto the routed netlist.** Verilator's SAIF names the RTL's signals in its hierarchy
(`lomvar_core/lomvar_core/u_regs/...`); the routed netlist is flat, and OpenSTA's `read_saif`
annotates pins by instance and pin name under `-scope`, so the file's names match only the top's
ports there. The power session (`RUN/saif_netlist.tcl`, written by the bench) writes the file
again for the netlist, `activity/lomvar_core_netlist.saif`, read with `read_saif -scope
lomvar_core`:

- every port but the three clocks (those stay the session's clocks at 4 ns; the window measures
  each at two transitions a cycle);
- every register bit's flop output: synthesis names the flop after the bit with its cell suffix
  (`u_regs.t_kp\[100\]$_DFFE_PN0P_`), so the bit is the name less the suffix. An unpacked array
  `logic [W-1:0] a [N]` (the table in `rtl/regs.sv`) is one vector there: slang lays `[N]` out as
  `[0:N-1]`, element e's bit i at `a[(N-1-e) W + i]` (checked on a small module: the reset values
  of elements 0, 1, 2 land at bits 8, 5 and 3 of a 3 x 4 array). ASAP7's flops have only `QN`:
  synthesis stores the register's value and inverts it at `QN` (all 1,824 flops are
  DFFASRHQNx1; a register reset to 1 takes its reset at `SETN`, one reset to 0 at `RESETN`, and
  `D` is the RTL's next value), so `QN` takes the bit's toggles and the complement of its time
  high;
- every register bit's latch output, the same way: Yosys names an inferred latch after its bit
  with the suffix `$_DLATCH_P_` (open while its enable is high, mapped to DHLx1) or
  `$_DLATCH_N_` (DLLx1). The kit's latches have only `Q`, the value itself, so `Q` takes the bit's
  toggles and time high as they are. Latches count among the registers in the annotated share
  (OpenSTA's `all_registers` lists them; `-level_sensitive` tells them apart, and the power log
  gives `act_latches` and `act_latches_hit`);
- nothing for the kit's clock gates (ICGx1, `rtl/cg_icg.sv`): an ICG has no bit of its own in the
  file, and its output is a clock. They are left out of the register list (by cell name, so an
  OpenSTA that lists the statetable cell as a register does not count it as a bit not found; the
  OpenSTA here does not list it) and counted apart (`act_clock_gates`). OpenSTA propagates the
  gated clock's activity from the enable's: the flops and latches behind a gate then see the
  gate's rate at their clock pins, not the clock's;
- nothing for a register bus whose flops in the netlist reach past the bus's width in the file: a
  state machine synthesis re-encoded (one-hot: `u_sequencer.st`, `u_band_search.st` and `ph`,
  `u_gain_norm.st` and `wph`, 34 flops of 1,824 on the present RTL), or a netlist of other logic.
  Those flops, and every combinational pin, take the activity OpenSTA propagates from the
  annotated pins.

**Latches and clock gates, tested** (development session 2026-12-23, on a toy top under
`build/toy/`, not in `rtl/`): a module named `lomvar_core` (so the bench's power session takes it
as it is) with a 4 x 8 latch table `logic [7:0] tbl [4]`, one `cg_icg` gate a row, written from a
write-data register a cycle ahead; an 8-bit register behind a fifth `cg_icg`; an 8-bit count; a
4-bit latch open while `ckr` is low; a read multiplexer. Verilated with `--trace-saif` (the
model's options, 4,000 `ckr` cycles of fixed-seed writes), synthesised by ORFS's `make synth` with
`flow/config.mk` (only the sources and the SDC swapped): 27 DFFASRHQNx1, 32 DHLx1, 4 DLLx1,
5 ICGx1, 227 cells. The bench's own `sta_corner.tcl` and `saif_netlist.tcl`, cut out of
`benches/flow.sh` as it writes them, ran the power session on `1_synth.odb` (no parasitics:
`read_spef` left out). Result: 63 of 63 registers (36 of 36 latches) and 21 of 21 ports
annotated, the five gates counted apart; the netlist's `tbl[0]$_DLATCH_P_` (clocked by row 3's
gate) took the file's `tbl[3][0]` at `Q` as it is (T1 5,600,000 of 16,000,000 ps, 32 toggles),
`tbl[31]` took `tbl[0][7]`, so slang's layout holds for latches too; a gated flop's `QN` took its
bit inverted; a gate's output had a propagated density of 1.6e7 /s and duty 0.008 (the file's
own gated clock: 8.4e6 /s; OpenSTA's propagation takes the enable as independent of the clock,
so it counts the gated clock about twice as often as it ran here). The bench before this change
wrote the same netlist file on this toy (its `all_registers` already took the latches, and `Q`
uninverted); the change makes the latch case explicit, counts the latches and the gates, and keeps
a gate out of the share whatever OpenSTA lists.

`activity_annotated_share` is the annotated register outputs and ports over all of them (clocks
aside); below 0.9 the file is not the netlist's logic and the bench fails. `activity_annotated_pins`
is OpenSTA's own count of pins annotated from the file (`report_activity_annotation`).
Limits: the file is the RTL's switching at zero delay, so glitches in the combinational logic are
OpenSTA's propagated estimate, not simulated; the duty of a `QN` assumes the inversion above
(it moves only state-dependent leakage and internal power); a bit that is 1 at the window's
start carries one toggle it did not make (Verilator's recorder starts at 0; 1 in 78,387 cycles).

Runs (development session, 2026-12-21, folders `/work/h-act-runs/synth_now` and
`/work/h-act-runs/f1copy`; `bash benches/flow.sh --out DIR --reread`, the model's file from the
RTL of commit ad0d52d):

| run | netlist | annotated share | pins from the file | power, model's activity | power, default activity |
|---|---|---|---|---|---|
| synth_now | ORFS synthesis of the present RTL (commit ad0d52d), `1_synth.odb`, no parasitics, no clock tree (the bench's power session by hand, `read_spef` left out) | 0.9826 (1,790 of 1,824 registers, 131 of 131 ports) | 1,921 | 1.37 mW | 5.00 mW |
| f1copy | the flow run F1 (logic of commit 3dd2f8f, older than the model's RTL), stopped in detailed route: `5_1_grt.odb` and `.sdc` standing in for `6_final`, a SPEF of placement-estimated parasitics (the platform's `setRC.tcl`, `estimate_parasitics -placement -spef_file`) for `6_final.spef`; `flow.sh --reread`, failures 3 (the route step's metrics missing, as file and as figure, and the share) | 0.7153 (1,409 of 2,020 registers, 131 of 133 ports) | 1,540 | 1.34 mW | 5.28 mW |

F1's share is low because its logic is not the file's: its table rows were 16 bits wide for Kp
and the offset (13 and 15 now), so `t_kp` and `t_off` fail the width check (352 flops), and
`gain_norm` was rewritten since (commit 028e7dd; 244 flops); the other 15 are the re-encoded state
machines, as on the present RTL. The bench rightly fails it; its power figure is shown for the
method only.

At the model's activity the logic's power is its clocking: on the synthesized netlist 1.11 of
the 1.37 mW is the flops' internal power, 1,824 flops clocked at 250 MHz whatever their data
does, and the data's switching 0.26 mW; on F1 with its clock tree the tree (0.61 mW) and the
flops (0.44 mW) alone are 1.05 mW. The plan's 1 mW is then out of reach without clock gating
(the table's 704 flops and the calibration's registers are clocked every `ckr` cycle to hold a
value); that is the RTL's to change.

## `make lvs`

ORFS's `lvs` target (read from its Makefile and `scripts/cdl.tcl`; not run here) first writes
`6_final.cdl` with `write_cdl -masters $::env(CDL_FILE)`, then runs KLayout with
`KLAYOUT_LVS_FILE`. The ASAP7 platform sets neither variable, so the CDL step stops on the unset
`CDL_FILE`, as the known-here note says it fails; without a rule deck the target would at best
write "LVS not supported on this platform". It was not run on run4's folder: the RTL changed
during that run (commit 5ef93c7), so make would first have rebuilt the whole flow. The bench's own stand-in instead
(`lvs_standin_errors`, 0 when clean): no unplaced instance, every signal net with two or more pins
has routed wire in the DB, and `6_final.v`'s instance count equals the DB's instances less fill,
decap and tap cells. It proves connectivity is present, not that it matches the netlist.

## Not done

- The bench is not in `signoff/lomvar.toml`. A whole run took about 84 minutes on two cores in
  F-5 and 49 in FL-4 (47 to the GDS and 2 for the model and the sessions; "Wall time on two
  cores" below) on the logic of commit 1c4371b, and the merged logic of issue 20 (the table as
  latches behind clock gates, 12,810 cells) was still in detailed route's third pass after 77
  minutes (run FT-1, below), against the plan's 20. A CI run with the bench in (5 + 3 jobs, the
  flow at 100 minutes' time-out) was started on commit e84df70 and stopped after 11 minutes, once
  FT-1 showed the flow could not end inside CI's frame. The rows flow_failures, flow_setup,
  flow_hold and flow_violations are met in F-5 and FL-4 and stand in `signoff/pending`
  (flow_budget). `make flow` runs the bench by hand (folder `build/flow`).
- The plan's 3,000 cells: 12,810 after synthesis (run S-6; logic_size, rtl/README.md "Size").
- The plan's 1 mW: 1.48 mW routed with the model's activity on the logic of commit 1c4371b (FL-3,
  FL-4); the merged logic, whose table and held groups are clock-gated, has no routed power figure
  yet (FT-1 did not reach it; logic_power).
- The Gray count's bus skew into `ckr` is not bounded: the asynchronous groups cut it. A
  `set_max_delay -datapath_only` on those twelve paths would need the groups split per path.

## The merged logic of issue 20 (runs S-6 and FT-1)

The table as 704 latches behind 55 row-field clock gates, the held register groups of every module
behind their own gates (96 ICGx1 in all), one serial multiplier-divider (rtl/README.md, "Table" and
"Size"). `flow/config.mk` takes ICG off the platform's don't-use list with `override` (the
platform's configuration is read after the design's).

- **S-6** (ORFS `synth`, commit 498e64b, one core, 1.3 minutes): 12,810 cells, 1,615 um2: 704
  DHLx1, 96 ICGx1, 1,108 DFFASRHQNx1, 64 DFFHQx4 (the write register), about 2,200 INVx1 (the
  flops' QN).
- **FT-1** (`bash benches/flow.sh --out /work/runs/FT-1`, the issue's branches joined at 04:15 on
  2026-12-23 with rtl/cg_icg.sv's SE on every gate: the logic of S-6 but for the last lean
  commit, 12,810 cells; this configuration with setup repaired to 0; two cores, the machine at
  load 8-9 from other sessions' runs for the first hour, 12 once a CI run started): synthesis
  1.3, floorplan 2.1, placement 3.6, the tree with its repair 10.3 (the repair after the tree 9.0
  minutes: 74 buffers and 101 resizes for setup, worst path into a table latch's D, left at 0.0 ps
  with placement parasitics; 64 hold buffers on the TDC's capture flops), global route 1.4;
  detailed route: pass 0 20.7 minutes, 2,366 violations; pass 1 31.6 minutes, 273; pass 2 still
  running after 20 minutes at 174 (M2 end-of-line keep-outs most of them), when it was stopped by
  hand, 77 minutes after the bench started. 14,069 instances placed. FL-4 on the logic of
  1c4371b (16,657 cells) took 13.5 and 12.5 minutes for the same two passes at load 7-8.5: the
  merged logic routes about twice as slowly a pass with fewer cells, and not for the load: the
  router's own CPU time was 41.2 minutes for pass 0 and 62.6 for pass 1 (FL-4: 25.5 and 24.6), its
  two threads busy throughout. Global route saw the same load on the layers (M2 55.7 %, M3 44.7 %
  used, no overflow; FL-4 57.1 % and 45.5 %) on a core 0.79 times FL-4's, 14,069 instances placed
  against 18,382. Not found in this session: what in the merged logic the router finds hard (the
  table's 55 gated clocks, each a tree of its own, 99 clock nets in all; the latches' pins; the
  write register's 64 nets of 11 latches each); the next measurements are the violations' places
  after pass 0 and a run with the table's placement spread.

## Runs of this issue (the logic within its budget)

Two cores each (`bash benches/flow.sh --out DIR`, development session, 2026-12-21), the bench as in
its commit; the logic is the issue's rework (design review N1).

| run | logic | cells after synthesis | steps (minutes) | result |
|---|---|---|---|---|
| F-2 | commit 3dd2f8f | 21,145 | synthesis 2.3, floorplan 3.5, placement 6, tree 2.7, global route with repair 12, detailed route's first pass 23 (3,958 violations left) | stopped in the second pass after 92 minutes, to free the cores for CI; after the global route's repair one setup path -28.9 ps (the hold's falling-edge flop to `reg_rdata[11]`, since read through a rising-edge flop) |
| F-3 | commit 1cf8eb5 | 15,897 | synthesis 1.5, floorplan 4.5, placement 6.7, tree with its repair 14, global route with repair 22, detailed route three passes (niced under CI's run R-2 from its first pass on; 181 minutes of wall time in all) | routed: failures 0, DRC 0, overflow 0, antennas 0, LVS stand-in 0; setup -34.5 ps at the slow corner on reg_addr[1] -> reg_rdata[11], hold +20.9 ps at the fast corner; 18,257 cells placed, 2,122 um2, die 66.2 x 66.2 um; power 4.98 mW at the default activity (the bench before it read the model's activity); `docs/plots/logic_routed.png` |
| F-4 | F-3's logic at 35 % utilisation, placement density 0.45 | 15,897 | as F-3 to the global route | stopped there (no faster) |
| F-5 | commit 0b57ab2 (the kept read multiplexer, the port row off the bus, the tracker's registered thresholds), the configuration of commit bbb28c6 | 16,501 (the bench printed 16,037, the top module's own count without the kept `reg_rmux`; it now prints the hierarchy's total) | synthesis 1.4, floorplan 2.3, placement 5.0, tree with its repair 3.0, global route 6.5, detailed route 58.4 in five passes (18.3, 18.9, 10.5, 3.5, 0.2; 3,653 / 330 / 179 / 1 / 0 violations left), fill 0.6, final report 3.1: 80.4 minutes (`flow_wall_s` 4,822 s), then about 4 for the activity and the timing sessions | routed: failures 0, DRC 0, overflow 0, antennas 0, LVS stand-in 0; setup +0.9 ps at the slow corner, hold +22.8 ps at the fast corner; 18,334 cells placed, 2,181 um2, die 67.3 x 67.3 um; power 1.13 mW with the model's activity (98.2 % of register bits annotated), 3.46 mW at the default activity; `docs/plots/logic_routed.png` |
| F-6 | F-5 at 40 % utilisation and placement density 0.50, routability-driven placement on | 16,501 | as F-5; detailed route five passes; 79.5 minutes (`flow_wall_s` 4,767 s) | routed: failures 0, violations 0; setup +1.7 ps, hold +17.3 ps; 18,414 cells, 2,192 um2; 1.16 mW |

After the global route's repair F-3's worst setup was -50 ps on a `ckr` path to the fine code
(97 endpoints); detailed route's repair closed those, and the bus read's 500 ps window (input and
output budgets of 1,000 ps each in `flow/constraint.sdc`) is what is left: an address decode and
the read multiplexer of 20 cells.

F-5 closes it (docs/failures.md, 77): the read multiplexer is kept as a module through synthesis
(`rtl/reg_rmux.sv`), so its address path stays one decoder and an AND-OR tree; the table port's row
no longer waits on the bus address; the tracker's offset in use and thresholds are registered a
cycle ahead. The synthesised netlist's worst path at the slow corner (ideal clocks, no wires) went
from -1,074 to -43 ps, 146 endpoints failed after the tree instead of 389, and the repair after
the tree took under three minutes. Detailed route is now the flow's time: its passes take 58 of
F-5's 80 minutes, and F-6 at a lower density took as long.


## Wall time on two cores (issue 20, part 3)

The plan's budget for the bench is 20 minutes on two cores, synthesis to detailed route and then
its STA and power sessions, inside CI's 120 minutes beside the transistor benches. F-5 took 84.
Runs FL-1 to FL-5 (development session 2026-12-23, the logic of commit 1c4371b: 16,657 cells
after synthesis, 1,894 flops), each ORFS's make on `flow/config.mk` with `NUM_CORES=2` in its own
folder `build/FL-n/` (the step driver `build/flrun.sh`, settings given on make's command line) or
the bench itself (FL-4); two runs side by side at all times (four of the machine's eight cores),
nothing else heavy on the machine. Minutes are wall time from the make logs.

| run | settings | steps (minutes) | detailed route: passes (minutes) and violations left | result |
|---|---|---|---|---|
| FL-1 | commit 1c4371b's configuration, `SKIP_REPORT_METRICS = 1` | synthesis 1.1, floorplan 1.5, placement 2.8, tree with its repair 2.8, global route 5.4 (pin access 4.6) | pin access 4.7; pass 0: 12.5, 3,979 | stopped in the second pass to free the cores for FL-3; after the tree's repair (placement parasitics) setup +0.4 ps, hold +20.4 ps |
| FL-2 | FL-1, cell padding 1 site (global and detailed placement), `PLACE_DENSITY = 0.70`; synthesis and floorplan copied from FL-1 | placement 2.9, tree 2.4, global route 1.4 (pin access 0.6), detailed route 37.8, fill cells 0.4, finish 2.0 (the fill copy 0.4, final report with extraction 1.3, GDS 0.1) | pin access 0.5; 13.4, 12.3, 7.3, 3.1, 0.2; 3,782 / 441 / 264 / 8 / 0 | synthesis to GDS 49.5 minutes, then `flow.sh --reread` 2.5: failures 0, setup +6.0 ps (slow), hold +20.9 ps (fast), violations 0 (DRC 0, overflow 0, antennas 0), LVS stand-in 0; 18,612 cells placed, 2,219.8 um2; power 1.48 mW with the model's activity (share 0.9822, 1,860 of 1,894 registers), 5.03 mW at the default activity |
| FL-3 | FL-2, global route's capacity on M2 0.65 and M3 0.5 (M4-M7 0.25; here through `PRE_GLOBAL_ROUTE_TCL`, committed in `flow/post_cts.tcl`); placement and tree copied from FL-2 | global route 1.2 (M2's demand 27,756 against 44,134, M4's 27,362 against 11,691; overflow 0), detailed route 33.7 | pin access 0.5; 11.2, 12.7, 4.6, 2.0, 0.2, 0.0, 1.6; 3,154 / 231 / 143 / 24 / 4 / 4 / 0 | fill cells 0.4, finish 1.9; synthesis to GDS 45.2 minutes with FL-1's and FL-2's steps, then `flow.sh --reread` 3.2: failures 0, setup +9.4 ps, hold +20.7 ps, violations 0, LVS stand-in 0; 18,612 cells, 2,219.8 um2; power 1.48 mW (share 0.9822), 4.99 mW at the default activity |
| FL-4 | the bench, `bash benches/flow.sh --out build/FL-4`, at commit 9a1b1bb (FL-3's settings committed), from the RTL | synthesis 1.4, floorplan 1.8, placement 3.0, tree 2.6, global route 1.2, detailed route 35.2, fill cells 0.3, finish 1.6 (`flow_wall_s` 2,826 s, 47.1 minutes); then the model and the sessions 2.1: 49.2 minutes in all | pin access 0.5; 13.5, 12.5, 4.6, 1.4, 0.2, 0.0, 1.4; 3,154 / 231 / 143 / 24 / 4 / 4 / 0 (FL-3's to the violation) | failures 0, setup +9.4 ps, hold +20.7 ps, violations 0 (DRC 0, overflow 0, antennas 0), LVS stand-in 0; 16,657 cells after synthesis, 18,612 placed, 2,219.8 um2; power 1.48 mW with the model's activity (share 0.9822), 4.99 mW at the default activity: FL-3's figures to the digit. From about 04:20 other sessions' flow and logic runs shared the machine (load 7-8.5 of 8), which slowed its first pass against FL-3's |
| FL-5 | FL-3 with M2 0.8 and M3 0.6; placement and tree copied from FL-2 | global route 1.7 (M2's demand 16,095, M3's 40,627, M4's 37,647, M5's 18,524; overflow 0) | pin access 0.5; pass 0: 11.2, 2,735 | stopped in the second pass to leave the cores to FL-4 (the machine then at load 8.5 with other sessions' runs); the trend goes on (3,782, 3,154, 2,735 after the first pass), but whether it converges to 0 and sooner was not measured |

Kept (commit 9a1b1bb): FL-3's settings, `flow/config.mk` and `flow/post_cts.tcl`; FL-4 is the
bench on them from the RTL, 49.2 minutes against F-5's 84, with the same result as FL-3. FL-5's
stronger hold-back is the next to measure to the end. Not changed:
utilisation (F-4 at 35 % and F-6 at 40 % were no faster), detailed route's own settings (its end
figure must be 0, and `DETAILED_ROUTE_END_ITERATION` only stops it earlier), metal fill (ORFS's
`USE_FILL` is off: `6_1_fill` only copies the database), the GDS (0.1 minutes; the layout
picture needs it).

**Power in FL-2 and FL-3** (1.48 mW with the model's activity, F-5 1.13 mW): the clock tree
0.58 mW (F-5 0.56) and the flops 0.44 mW (F-5 0.42) barely moved, so the padding's wider spread
costs the tree little; the combinational logic went from 0.15 to 0.46 mW. The likelier cause is
the logic and its activity since F-5 (the RTL changed, docs/failures.md 92: an adder, a clamp and
a multiplexer before the fine code; the model's window is 304.9 us now against 313.5), but it is
not separated from the padding's longer wires here: FL-1, unpadded, was stopped before routing.

**Where FL-3's time goes.** Detailed route 33.7 of 45.2 minutes to the GDS; the steps before it
9.1 (synthesis 1.1, floorplan 1.5, placement 2.9, tree with its repair 2.4, global route 1.2);
fill cells, final report and GDS 2.3; then the bench's model run and its three timing and power
sessions 3.2. Detailed route's first two passes route every net again whatever is left to
repair (11.2 and 12.7 minutes; FL-2's 13.4 and 12.3): their time follows the size of the logic.
The layer capacity shortens the passes after them (FL-3's third pass 4.6 minutes
against FL-2's 7.3). Every OpenROAD step, 15 of them from the floorplan to the final report,
first reads the 30 Liberty files of three thresholds at two corners: 24 seconds in a session
that did nothing else (one core, beside two flow runs; unzipped copies took as long), about 5
minutes of every run whatever the logic's size.

**Expected at 6,000-9,000 cells** (the logic after the table into latches and the leaner datapath;
estimated from FL-3, not run): detailed route about 12-18 minutes if it scales with the cell count
(0.36-0.54 of 16,657; a latch has three pins against the flop's five, so somewhat less), the other
steps' own work 1.5-2.5 minutes, and fixed costs about 8.5 minutes (Liberty reading about 5,
synthesis, the model's build and run and the timing sessions about 3): 22-29 minutes on two cores
beside another two-core run. That holds in CI's 120 minutes but not the plan's 20; the next cuts to
measure are fewer threshold flavours (20 Liberty files instead of 30 if RVT and one faster flavour
close the 2.5 ns: about 2 minutes) and the lead's run on the merged logic.
