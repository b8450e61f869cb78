# Review table

For each finding of the design review of the plan (R1-R12) and each case of the second review of
the plan (S1-S4), the test or run that covers it now, or the pending row (`signoff/pending`) that
holds it until one does. "Covers" means the named test fails when the finding's fault is present;
where a test only exercises the fixed behaviour without a planted fault, the row says so.

| finding | what | covered by now | status |
|---|---|---|---|
| R1 | loop sign: a late divided edge must lower the code | logic unit check `r1_sign` (`rtl/tests/run.sh`); bench `loop` (a wrong sign cannot lock) | covered |
| R2 | TDC falling-edge window and per-read counting | logic unit check `r2_decode` (both windows, stale samples); the TDC bench's `tdc_window_ok` | decode covered; tau by timed walks pending (gain normalization not built) |
| R3 | monitor could never flag | pending `R3` (monitor not built) | pending |
| R4 | no tracking range | pending `R4` (tracker not built); the DCO bench prints df/dT and df/dV | pending |
| R5 | fine range and bank errors | bench `dco`: `fine_range_units`, `step_*_pct`, `overlap_min_pct` at every corner | covered at the DCO bench |
| R6 | loss of lock during pull-in after a ratio change | 4*Kp while saturated: logic unit checks; ratio-change disarm pending `R6` | partly pending |
| R7 | stopped divided clock went unnoticed | logic unit check `r7_div_stop` | covered |
| R8 | jitter budget | logic unit check `r8_sigma_delta` (the ΣΔ's mean); integrated jitter pending (model) | partly pending |
| R9 | gain-normalization error | pending `R9` (gain normalization not built) | pending |
| R10 | simulation budgets | bench `loop` (its run time is printed as `sim_wall_s`); model and compare pending | partly pending |
| R11 | band failure at the range ends | pending `R11` (band search not built) | pending |
| R12 | short `ckr` cycles | pending `R12` (the logic's flow is not built) | pending |
| S1 | supply steps of 70 mV must cause loss of lock | pending `S1` | pending |
| S2 | one retiming flop can pass metastable edges into the logic clock | RETIME has further `ck`-clocked flops (spice/retime.sp, docs/tdc.md) | fixed in the circuit; no failure-rate test |
| S3 | `locked` can rise during start-up at the wrong ratio | pending `S3` (sequencer not built) | pending |
| S4 | a stopped reference leaves `locked` high | logic unit check `s4_ref_stop` (a divided-clock watchdog) | covered |
