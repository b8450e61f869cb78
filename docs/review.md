# Review table

For each finding of the design reviews (Lomvar design reviews: R1-R12 on the first plan, S1-S4 from
the second reading, L1-L8 from the review of the first locked loop, M1-M5 from the review of the
revised plan, N1-N6 from the review of the calibrated loop, P1-P4 from the reading of the plan
revised after it, Q1-Q12 from the review of the regulated loop and the reading after it), the test or run that covers it now, or the pending row (`signoff/pending`) that holds
it until one does. "Covers" means the named test fails when the finding's fault is present; where a
test only exercises the fixed behaviour without a planted fault, the row says so. Bench names are
those of `signoff/lomvar.toml`; "logic" is `rtl/tests/run.sh` (its checks are listed in
`rtl/README.md`), "model" is `benches/model.py` with the C++ model (`model/README.md`).

| finding | what | covered by now | status |
|---|---|---|---|
| R1 | loop sign: a late divided edge must lower the code | logic checks `r1_late_lowers`, `r1_early_raises`, `r1_falling_window_raises`; the logic bench's event-level loop and the model lock only with the right sign; bench `loop`. A copy with the filter's sign flipped failed these checks (a mutation run of the first issue's development session; not a signoff [[fault]] entry) | covered |
| R2 | TDC falling-edge window and per-read counting | logic checks `r2_rising_window`, `r2_falling_window`, `r2_stale_ignored`, `r2_stale_filter`; the model's TDC is the measured transfer over the whole reference period (bench `model`, `tdc.csv`); tau from timed walks in `gain_norm` (logic check `gain_norm_g_within_10pct`) | covered (no planted fault) |
| R3 | monitor could never flag | logic checks `monitor_detects_in_one_race` (DCO pinned and loop held, figure `logic.monitor_detect_races`), `monitor_quiet_200_races`; model `monitor_detect_races`, `monitor_false_flags` at every corner; the model's characterization (task `monchar`, run D-2, `docs/monitor.md`): share of races flagged against the error of each sign, held and running, at N = 10, 15, 20 at every corner and both wire loads; false flags over 1,600 windows with ratio changes; blind windows | covered (no planted fault) |
| R4 | no tracking range; drift stales the stored codes | logic checks `tracking_hops_hold_lock`, `rows_follow_drift_hops`, `research_rows_follow`, `r1_late_at_bottom_code_0`; model: the 100 C ramp and the supply steps 0.665 <-> 0.735 V at N = 10, 15, 20 (row `tracking`: no lock lost at any corner at either wire load, run R-5), 110 relocks after each (row `relock`: every pair within 917 ns at wires = 1 and 1,596 ns at wires = 2 after the ramp, 236 ns after the supply steps, no time-out, R-5, after `docs/failures.md` 92), bandwidth at the ramp's end (outside 8-12 MHz at tt and ff, pending `ctrl_recal`); the rows' own drift weights (design review Q3, Q6) belong to a later issue | covered for temperature and supply; recalibration pending |
| R5 | fine range and bank errors | bench `dco`: `fine_range_units`, `step_*_pct`, `overlap_min_pct` at every corner | covered at the DCO bench |
| R6 | loss of lock during pull-in after a ratio change | logic checks `ratio_change_unlocks`, `ratio_changes_all_lock`; the realigned divider restart in `div_ctrl`/`sequencer`; model relocks all 110 pairs from the DCO's true phase at every corner (`relock_max_ns`: met at every corner and wire load after calibration, the ramp and the supply steps, run R-5); the change's pull-in after 80 unlocked cycles (`docs/failures.md` 92) has no logic check of its own (pending `pull_in_check`); bench `compare` on transistors (19 -> 20: the transistors relock in 84.05 / 107.95 ns at tt at wires = 1 / 2 within the run, R-5) | covered in the model and on transistors |
| R7 | stopped divided clock went unnoticed | logic checks `wd_div_stopped`, `wd_div_clear_relock`, `wd_ckr_stopped`, `loop_div_stopped`; the monitor's wrap bit (`race_counters`, `freq_monitor`) | covered |
| R8 | jitter budget | logic checks `r8_sd_mean_*`; the model's `jitter_rms_ps` with each source's share (tt); the ring's noise from the ISF and `.noise` (bench `ringnoise`, `docs/noise.md`); the ring misses the plan's own L(1 MHz) target, pending `dco_phase_noise`; stacked gates pending `dco_stacked_gates` | row judged; plan targets pending |
| R9 | gain-normalization error | logic check `gain_norm_g_within_10pct` (worst G error 2.4 % in the logic bench's loop); model `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db` at N = 10, 15, 20 at every corner after the logic's own calibration | covered (no planted fault) |
| R10 | simulation budgets | benches `loop` and `compare` print `sim_wall_s`; the whole-loop decks' options note (`docs/loop.md`); pending `loop_budget` where a run is over | see L2 |
| R11 | band failure at the range ends | logic checks `range_above_flagged`, `range_below_flagged`, `failed_band_ratio_refused` (row `band_fail`) | covered |
| R12 | short `ckr` cycles | the flow times `ckr` at 2.5 ns (`flow/constraint.sdc`, `docs/flow.md`); routed, every path meets it at the slow corner in F-5 (+0.9 ps) and FL-4 (+9.4 ps) on the logic of commit 1c4371b; the merged logic of issue 20 repaired to 0.0 ps after the tree (FT-1) but not routed to the end; the flow is not in CI; pending `R12` and the flow rows | pending (flow not in CI) |
| S1 | a 70 mV supply step must lose lock | the DCO runs from its regulator (`spice/ldo.sp`); the model takes the supply through the regulator as measured at each corner (bench `model`: DC rejection, the step's response cycle by cycle) and counts losses at the steps 0.665 <-> 0.735 V (`drift_supply_lock_losses`, row `tracking`; relock pairs after the steps, `relock_supply_max_ns`, row `relock`); bench `ldo` prints the DCO's frequency error for the step (`dc_err_pct`, `step_err_pct`) | covered (no planted fault) |
| S2 | one retiming flop can pass metastable edges into the logic clock | three `ck`-clocked flops, from a failure-rate estimate (docs/tdc.md); no planted metastable sample, pending `retime_metastable` | fixed in the circuit; test pending |
| S3 | `locked` rises during start-up at the wrong ratio | logic check `s3_locked_low_in_cal` (and `research_after_2us_unlocked`: never high while searching) | covered (no planted fault) |
| S4 | a stopped reference leaves `locked` high | logic checks `wd_ref_stopped`, `wd_ref_seen_after`, `loop_ref_stopped` | covered |
| L1 | deterministic jitter read where it cannot show | bench `loop`: period rms, peak-to-peak and TIE over the last 32 reference cycles at the lock step (CI-2: 0.236 ps, 1.87 ps, TIE 11.3 ps pp / 2.60 ps rms), beside the numerical floor of the open-loop DCO at one fixed code at the same step, from a deck of its own (a lower bound, pending `loop_jitter_floor`; `docs/loop.md`) | covered; floor in the same run pending |
| L2 | the whole-loop run does not fit CI | bench `loop` and `compare` print `sim_wall_s` (run R-5: 4,145 s and 3,384 s at wires = 1, about 16 and 14 s a simulated ns); the options tried and their effects (`docs/loop.md`); over budget, pending `loop_budget`, `compare_budget` | pending |
| L3 | a divider device without its body terminal | four nodes on every FinFET (`spice/div_pre23.sp`); the whole-loop bench fails on a log warning it does not expect | covered |
| L4 | loop logs open with bridge-delay warnings | every XSPICE delay written as >= 1 ps; the same log check | covered |
| L5 | benches are deck writers | plain decks in `benches/*.sp` (loop, dco, tdc, div, obuf check, buffer, the model's block decks, ring noise); scripts write only included parameter and vector files | covered |
| L6 | supply rejection: the DCO's regulator | `spice/ldo.sp`; bench `ldo` at every corner (dropout, DC and step rejection as the DCO's frequency error, noise, stability; run G-6, `docs/ldo.md`; it judges no row, so CI leaves it out: pending `ldo_bench_in_ci`); the DCO resized for vreg (`docs/failures.md` 81, 83, 86: range rows at every corner in bench `dco`); the model's supply steps (rows `tracking`, `relock`) | covered (no planted fault) |
| L7 | the ring's phase noise unmeasured | bench `ringnoise` (ISF from 24 kicks, `.noise` at 16 bias points), the same in bench `model` at every corner; budget in `docs/noise.md` (RSS 3.28 ps at tt, under the 3.5 ps resize threshold) | covered |
| L8 | loop gains from a design tau | gain normalization in the logic; model bandwidth at N = 10, 15, 20 at every corner; bench `compare` at every corner | covered |
| M1 | bank bits bring `vdd` around the regulator | every bit through a `vreg` driver (`spice/dco_drv.sp`, `spice/dco_fdrv.sp`); bench `dco` prints df/dvdd with vreg held (`dfdvdd_pct_pct`), bench `ldo` steps `vdd` with the bits from `vdd`-level sources through their drivers at fine 0, 32 and 63 (df/dvdd 0-29 MHz/V against df/dvreg 14-18 GHz/V, run G-6) | covered (no planted fault) |
| M2 | regulator and `vref` noise in no budget | bench `ldo` prints `.noise` at `vreg` with `vref`'s (assumed 100 nV/rtHz) through the in-cell 320 Hz filter (at most 5.60 nV/rtHz, run G-6); the model adds it as frequency noise through the ring's supply gain, a line of its own in the jitter by source (`jitter_regulator_ps`; `docs/noise.md`) | covered |
| M3 | drift moves tau, K_fine and band offsets | bench `model` measures the DCO table again at the ramp's end temperature and at `vreg` 1 % under and over `vref` (the DCO's supply; the regulator's measured rejection takes `vdd` to it), and the TDC line at the ramp's end and at `vdd` 0.665 and 0.735 V; the model interpolates between those tables (no single df/dT); bandwidth at the ramp's end printed | covered |
| M4 | blocks on `vdd` read a ring that swings to `vreg` | OBUF's first stage, the ring's dummies and `ckd`'s first stage run on `vreg`; OBUF's and `ckd`'s second stages restore the level (`spice/obuf.sp`, `spice/dco_cbuf.sp`; `docs/failures.md` 82); bench `buffer` reads the duty at `vdd` 0.665 and 0.735 V with `vreg` held beside the corner's (rows `duty_low`, `duty_high` take the worst; the off-supply spread is derived, `docs/obuf.md`) | covered (no planted fault) |
| M5 | the planned benches overran CI | the model measures only what it uses (`benches/model.py`); compare decks start at most 5 reference cycles before their step; the loop's jitter at the lock step; `make test` runs the two sign-off runs (wires = 1 and 2) side by side at 4 cores each, and the doubled set's compare bench at tt only (pending under model_trajectory, with its cost); run W-1 took 79.5 minutes in all (short by six model and compare runs that failed early, docs/failures.md 62), the CI run after that issue 86 minutes, R-1 (this issue's) 102.6 minutes (pending `ci_budget`); the loop (57 min in W-1, 84-88 min in L-1 with the first run that measures its start) and compare runs are over their 45-minute budgets, and the logic's flow (over 85 minutes on two cores, F-1) is not in CI (pending `flow_budget`), pending `loop_budget`, `compare_budget`, `model_budget`; whole-loop decks start first by the lock's order (N3) | partly pending |
| M5, smaller points | band search's fine start; the coarse unit for both wire loads; the LDO's dropout | k_s = 11 (lock codes 11..53 for a fine range of 1.5 units; the plan now says 11); the fine range with doubled wires measured in W-1: 1.58 / 1.61 / 2.01 coarse units at tt / ss / ff (the review's arithmetic gave about 1.49 at ss), so the coarse unit holds at both wire loads and was not changed (`docs/dco.md`, doubled wire load); the regulator's dropout is 5.8-17.4 mV at the DCO's heaviest load (bench `ldo`, run G-6) | covered |
| N1 | the logic is nine times its cells | the per-ratio table as one array read by one row index, with a live copy of the running row, one write a field a cycle, MEAS of the last calibration, gain normalization on one serial multiplier-divider, the follower's product serial (`rtl/README.md`, Table and Size); the flow bench prints `cells` after synthesis: 16,501 ASAP7 cells (run S-3; 15,745 in S-2 before the timing fixes of `docs/failures.md` 77; 27,184 before), over the plan's 3,000, pending `logic_size` with the flop inventory | pending (3,000 cells) |
| N2 | a ratio change leaves 1-2 DCO cycles of phase | the divider's preload (`div_ctrl`: the first period after a realigning hold is N - 4) and the row loaded in one cycle; logic check `first_edge_within_half_period` (worst 0.094 DCO periods; fails with the first edge a DCO period late, as without the preload); the model's relock spread at every corner after calibration and after the ramp (run R-5: 83-84 / 108-140 / 145-216 ns after calibration); bench `compare` sees the transistors' lock flag within its run: 19 -> 20 relocks in 84.05 ns at tt (wires = 1), `model_relock` 0.001 % there and 22.24 % at tt with wires = 2 (run R-5, `docs/failures.md` 94; no value at ss and ff, pending `lomvar:spec:model_relock`) | covered in the logic, the model and on transistors at tt |
| N3 | the longest benches started last | the lock's order (rows of the loop, compare and flow benches first); the pending row `ci_order` is gone | covered by the lock |
| N4 | supply steps are rows of the build | the regulator is built; rows `tracking` and `relock` count the supply steps at every corner (bench `model`) | covered by the rows |
| N5 | the logic's power has no measured activity | the flow bench reads the model's own switching (model task `activity`: a SAIF of `lomvar_core` over a lock, a ratio change and a tracking hop) onto the routed netlist: 1.13 mW in F-5 (3.46 mW at the default activity), over the plan's 1 mW; pending `logic_power` (the table's clock is not gated) | pending (1 mW) |
| N6 | the model compared with transistors at two of six pairs | the compare bench runs at tt, ss and ff at wires = 1 and at tt at wires = 2 (run R-6); met at tt and ss (wires = 1) and at tt (wires = 2); at ff the deck aborts at internal nodes of the kit's devices after the step guard's windows (runs CK-3, CK-6 to CK-8, R-6; `docs/failures.md` 84, 96); ss and ff at wires = 2 are outside CI's frame (pending `compare_ff_start`, `lomvar:spec:model_relock`, `lomvar:spec:model_trajectory`) | partly pending |
| P1 | a ratio change that waits for arithmetic | the change loads row N' in one `ckr` cycle (`sequencer`), waiting only for a sweep that carries 2 LSB or more into that row (`rtl/README.md`, ratio change); logic check `ratio_changes_all_lock` (relock_worst_ns 108 in the event-level loop) and the model's relock spread (run D-3) | covered (no planted fault) |
| P2 | start-up calibrates on a regulator still settling | the vref filter is precharged by a switch a power-on one-shot opens (`spice/ldo.sp`); the logic's first band-search race waits 1,024 `ckr` cycles after reset (`sequencer`, logic check `startup_waits_regulator`); the model bench measures the regulator's power-up settling and prints its margin against that wait (`startup_vreg_margin_us`, 3.7-3.8 us at tt and ss in the development runs M2) | covered (no planted fault) |
| P3 | the row and the cell budget | a row keeps 64 bits (coarse 6, fine 14, Kp 13, Ki 16, offset 15; `rtl/README.md`, Table), the flop inventory by function in `rtl/README.md` (Size); the kit's clock gates are kept out of synthesis by the flow, so a held bit is still a flop and a multiplexer; 3,000 cells out of reach with the table in flops, pending `logic_size` | pending (3,000 cells) |
| P4 | CI's minutes | the doubled-wire run leaves out the flow and the logic bench (pending rows under `lomvar-w2`) and runs compare at tt only; the two sign-off runs at 4 + 4 jobs; the README's table of each bench's minutes from the clean-clone run: R-6 took 81.1 minutes and about 560 core-minutes, within 105 and 840, with the loop, compare and model benches over their plan budgets (pending `loop_budget`, `compare_budget`, `model_budget`) | covered for CI's limits (R-6); bench budgets and the flow pending |
| Q1 | the sign-off does not fit CI | run R-6 (the clean-clone CI of commit 1b762a3): 81.1 minutes, about 560 core-minutes, exit 0, with compare at tt, ss and ff at wires = 1 and at tt at wires = 2: the compare deck writes its table on a bench clock and ends four cycles after the lock flag, the compare bench measures only the step's tables (`docs/loop.md`, Compare mode); the buffer and DCO benches in stepped transients (`docs/obuf.md`, `docs/dco.md`); the flow still outside CI and the loop, compare and model benches over their plan budgets (pending `Q1`, `loop_budget`, `compare_budget`, `model_budget`, `flow_budget`) | partly pending |
| Q2 | the logic's cells and power | built: the table as a standard-cell memory (704 latches behind 55 row-field clock gates, one write register; `rtl/regs.sv`), every held group behind its gate (96 ICGx1), one serial multiplier-divider for calibration and the row follower; the flow's synthesis counts it (run S-6: 12,810 cells, 1,172 flops, against S-3's 16,501 and 1,877); bench logic's checks of the gated writes (`gated_write_latency`, `row_read_at_its_write_edge`) and the whole testbench again from Verilator's random reset; pending `Q2`, `logic_size` (12,810 against 3,000 after three recorded attempts), `logic_power` (not measured routed on this logic) | partly pending |
| Q3 | rows off their lock codes after the ramp, the pull-in gear | relock after the ramp met within 2 us at every corner and wire load (run R-5); pending `Q3`, `pull_in_check`, `relock_stretch`, `ctrl_recal` | pending |
| Q4 | the regulator's ideal switch; its power and capacitance in no budget | the regulator's power in the datasheet (sections 5 and 11, runs R-5 and G-6); a FinFET precharge switch behind a Schmitt stage was built (bench `ldo` at tt, ss, ff, with an area estimate of the regulator) and taken back out: with it the regulator's DC operating point failed at ff in the model and compare benches (run R-6a, `docs/failures.md` 101); pending `Q4` | pending |
| Q5 | latches without reset | the reset and valid rules of `rtl/regs.sv` (`rtl/README.md`, Table): bench logic's checks `row_not_valid_reads_0`, `start_refused_row_not_valid`, `start_after_all_five_fields`, `ratio_refused_row_not_valid`, `ratio_taken_stopped_start_refused`, `follower_skips_rows_not_valid` (each fails when its refusal or rule is taken out; the last was checked so on the branch, the others exercise the rule without a planted fault), `gated_write_latency`, `row_read_at_its_write_edge`; the whole testbench again from Verilator's random reset (`rr_*`, `rr_figures_same`: the same figures as from the zero start) | met (bench logic) |
| Q6 | one scaling for every row's drift | pending `Q6` | pending |
| Q7 | recalibration in closed loop | pending `Q7`, `ctrl_recal` | pending |
| Q8 | CI's frame | run R-7 (the clean-clone CI of commit 52f9039): 82.6 minutes, about 580 core-minutes, with compare at tt, ss and ff at wires = 1 and at tt at wires = 2; the flow not in it (a run with it in, 5 + 3 jobs, was stopped once run FT-1 showed the present logic's flow over 77 minutes; pending `Q8`, `flow_budget`) | partly pending |
| Q9 | the model's relock misses at tt with doubled wires | cause found: the model's vreg from the regulator's DC point, 0.10-0.15 mV under its value under the running ring (`docs/failures.md` 95); fixed by the regulator's run under the running DCO in the model and compare benches; rows `model_relock` and `model_trajectory` in run R-6: 4.00 % / 0.92 % at tt and 0.006 % / 1.03 % at ss with wires = 1, 3.58 % / 1.02 % at tt with doubled wires; at ff the deck aborts (pending `compare_ff_start`) | covered by the compare rows at tt and ss (no planted fault); ff pending |
| Q10 | the loop bench at N = 20 and tt only | the preset search's runs stop at the rises they read (`benches/loop_dco.sp`, `docs/failures.md` 97); the search alone at N = 10, 15 and 20 at tt, ss and ff and at ss with doubled wires (runs PS-1 to PS-10, `docs/loop.md`, its codes in a table there); a search that cannot find its rises fails on its measure (no fixed length left) | covered by runs PS-1 to PS-10 (no planted fault) |
| Q11 | the precharge released before the chip's reference settles | the one-shot precharges only for a `vdd` ramp within 1.7 us, else `vref` must stand 5.3 ms first (datasheet, ports and section 11, worked out from the netlist's values); pending `Q11` | pending |
| Q12 | lock waits on the zero's tail | conditional integration in `pi_filter` (a pull-in's saturated samples leave I, at most 32; design failure 112); bench `loop` at tt exercises it (run R-11: lock flag 133.13 / 125.22 ns after `run`, within 1 LSB); no planted fault | covered (no planted fault) |
| issue 33 | no four-state reset test | bench logic's check `reset_x`: `lomvar_core` in Icarus 13, every variable without a reset x, each port and register read 8 `ckr` edges after release (row `logic_reset_x`, `reset_x_outputs` = 0) | met (bench logic) |
