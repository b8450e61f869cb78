# Review table

For each finding of the design review of the plan (R1-R12) and each case of the second review of
the plan (S1-S4), the test or run that covers it now, or the pending row (`signoff/pending`) that
holds it until one does. "Covers" means the named test fails when the finding's fault is present;
where a test only exercises the fixed behaviour without a planted fault, the row says so.

| finding | what | covered by now | status |
|---|---|---|---|
| R1 | loop sign: a late divided edge must lower the code | logic unit checks `r1_late_lowers`, `r1_early_raises`, `r1_falling_window_raises` (`rtl/tests/run.sh`, bench `logic`); bench `loop` (a wrong sign cannot lock). A copy with the filter's sign flipped failed these checks (a mutation run in the development session of 2026-12-20; not a signoff [[fault]] entry) | covered |
| R2 | TDC falling-edge window and per-read counting | logic unit checks `r2_rising_window`, `r2_falling_window`, `r2_stale_ignored`, `r2_stale_filter`; the TDC bench's `tdc_window_ok` (saturated and falling-window reads) | decode covered; tau by timed walks pending `R9` (gain normalization not built) |
| R3 | monitor could never flag | pending `R3` (monitor not built) | pending |
| R4 | no tracking range | pending `R4` (tracker not built); the DCO bench prints df/dT and df/dV | pending |
| R5 | fine range and bank errors | bench `dco`: `fine_range_units`, `step_*_pct`, `overlap_min_pct` at every corner | covered at the DCO bench |
| R6 | loss of lock during pull-in after a ratio change | 4*Kp while saturated and the disarm after a start or ratio write: logic unit checks `lock_run_rules`, `ratio_change_unlocks`; the realigning restart on a ratio change is pending `R6` | partly pending |
| R7 | stopped divided clock went unnoticed | logic unit checks `wd_div_stopped`, `wd_div_clear_relock`, `wd_ckr_stopped`; the wrap bit of the monitor's count is pending `R3` | covered for the watchdog |
| R8 | jitter budget | logic unit checks `r8_sd_mean_*` (the ΣΔ's long-run mean at six fractions); integrated jitter pending (model); ring phase noise and stacked gates pending `dco_stacked_gates` | partly pending |
| R9 | gain-normalization error | pending `R9` (gain normalization not built) | pending |
| R10 | simulation budgets | bench `loop` prints its run time (`sim_wall_s`); its jitter window is pending `loop_jitter_window`; model and compare pending | partly pending |
| R11 | band failure at the range ends | pending `R11` (band search not built) | pending |
| R12 | short `ckr` cycles | pending `R12` (the logic's flow is not built) | pending |
| S1 | supply steps of 70 mV must cause loss of lock | the DCO bench's `dfdv_pct_pct` (1.58 %/% at tt, confirming the case); pending `S1` | pending |
| S2 | one retiming flop can pass metastable edges into the logic clock | RETIME takes `ckr` from the third of three `ck`-clocked flops, set by a failure-rate estimate at ss and 5 GHz (10^23 s at 250 million samples a second; docs/tdc.md) | fixed in the circuit; no planted metastable sample, pending `retime_metastable` |
| S3 | `locked` can rise during start-up at the wrong ratio | pending `S3` (sequencer not built) | pending |
| S4 | a stopped reference leaves `locked` high | logic unit checks `wd_ref_stopped`, `wd_ref_seen_after` (a watchdog clocked by the divided clock) | covered |
