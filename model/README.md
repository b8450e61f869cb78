# model/: the Lomvar loop model

An event-driven C++ model of the whole loop around the Verilated logic (`lomvar_core`, built from
`rtl/*.sv` at build time): the plan's section 7 (Lomvar architecture), answering the design
review's R1, R2, R3, R4, R6, R9, L7, L8, M2, M3, N4, S1 and P2. The blocks are tables measured per
corner by `benches/model.py`; the logic is the real RTL, so band search, gain normalization,
tracking, the monitor and the ratio-change sequence are the logic's own. The DCO runs from its
regulator's output vreg: the chip's supply vdd reaches it only through the regulator as measured
at the corner (DC rejection, step response, noise); the TDC's line runs from vdd itself.

```sh
cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
cmake --build build/model -j 1
ctest --test-dir build/model                       # selftest, a 19 -> 20 step, a preset bw run, calstate, monchar --quick, activity, drift, jitter
build/model/lomvar_model --data DIR --out DIR      # every task (default --task all)
build/model/lomvar_model_saif --data DIR --out DIR --task activity [--saif FILE]
```

`-DLOMVAR_RTL_DIR=DIR` builds against another copy of the logic's sources (default `rtl/`).

Two executables come from the same sources. `lomvar_model` runs every task but `activity`; its
logic is Verilated without tracing, so nothing in it records. `lomvar_model_saif` Verilates the
logic with `--trace-saif --trace-underscore` (every signal kept, none left out by its name) and
is built for task `activity`; the model's evaluation records there while a window is open (the
code is under Verilator's `VM_TRACE_SAIF`, so `lomvar_model` runs as fast as before: the jitter
task 9.3-9.4 s against 9.6-10.4 s before, two runs each on one machine, 2026-12-21).

Options: `--task all|cal|bw|relock|drift|jitter|monitor|monchar|calstate|step|selftest|activity`, `--start cal|preset`,
`--from N --to N` (calstate, step), `--state FILE` (step), `--saif FILE` (activity; default
`OUT/lomvar_core.saif`), `--seed S` (default 1), `--quick` (monchar:
the ctest's short version, N = 20 and errors 0.2, 0.3, 0.5 % only; not the characterization). Figures are `name = number` lines on
stdout; progress goes to stderr without an equals sign. Anything that cannot run (a missing or
unparsed file, a logic without the contract's register map, a calibration that never ends, a lock
that never comes where the task needs it) ends the run with a message and exit status 1. Where a
loop fails to come back but the task can go on, the figure takes a failing value instead
(relock 1e9 ns, bandwidth 0) and `drift_unlocked_after` counts it.

## Events and equations

Time t in ps, DCO phase phi in cycles (a DCO rising edge is phi crossing an integer). Between two
events the DCO frequency f is constant, so

    phi(t') = phi(t) + f (t' - t),
    f = f_table(coarse, fine; T, vreg) * fscale + df_white + df_flicker + df_reg.

Events: reference rising and falling edges; ckr rising and falling edges; divided rising and
falling edges; a phase sample at every nominal reference instant k T (T = 4,000 ps). The logic is
evaluated at reference, ckr and divided edges only, never at DCO edges. An event set by a DCO edge
(the divider's terminal count, a retimed ckr edge) waits as a target phase and falls due at
t + (phi_target - phi) / f; it is re-timed whenever f changes (a code change at a ckr edge, new
noise at a reference edge, a drift step).

- **Reference**: rising edge k at k T + m_k + j_k, falling 2,000 ps later. m_k = A sin(2 pi fm
  (kT - t0)) is the bandwidth task's phase modulation; j_k is white phase noise at the assumed
  -150 dBc/Hz floor: sigma_t = sqrt(2 L fref/2) / (2 pi fref) = 0.32 ps an edge.
- **DCO** (`tables.cpp`): the measured table at nominal (every coarse code at fine 0 and 63, fine
  curves 0, 8, ..., 56, 63 at three bands) is completed to 64 x 64 codes in period: the fine
  curve's shape s_b(k) = (T(b,k) - T(b,0)) / (T(b,63) - T(b,0)) is linear between measured fine codes
  and linear in c between the measured bands (held beyond them), and T(c,k) = T(c,0) + s_c(k) (T(c,63)
  - T(c,0)). Drift adds each code's own measured move (M3), linearly between the tables:
  f = f_nom + (f_ramp - f_nom)(T - T0)/(T_end - T0) + (f_vlo - f_nom)(V0 - V)/(V0 - V_lo) below V0
  (or the same with f_vhi above V0), where V = vreg, V0 = vref (the tables' supply) and V_lo, V_hi
  = vref -+ 1 % (the supply tables', vdd held; linear beyond them). The ring's supply gain at a
  code is K_v(c, k) = (f_vhi - f_vlo) / (V_hi - V_lo).
- **Regulator** (`tables.cpp`, `Loop::update_vreg`; design review M2, N4, S1): the environment
  carries vdd (the chip's supply) and vreg (the DCO's). vreg is the loop's own, taken at every
  reference rising edge (and at a vdd change):

      vreg(t) = v_dc(vdd) + sum_i (h(t - t_i) - h(t_end)) dv_i / 70 mV   (while t - t_i < t_end),

  v_dc linear through the regulator's measured vreg at vdd 0.665 V, the corner's vdd and 0.735 V;
  dv_i a vdd step at t_i; h the measured move of vreg after a 70 mV step with a 100 ps edge, h_up
  for a rise and h_dn for a fall: its mean over each 4 ns from the step over t_end = 1 us (the
  model holds vreg over a reference period and the ring's phase integrates its frequency, so a
  move faster than a period counts by its area), taken at t - t_i linearly between its rows. So vreg follows the measured response cycle by cycle and settles at the DC value
  (the DC rejection) once the response's span has passed. A step of another size is scaled from
  the 70 mV one (the tasks' first step, from the corner's vdd to 0.665 V, is half of it).
  Noise: vreg's measured one-sided PSD S_v(f) (.noise at vreg with vref's noise, log-log between
  points, held beyond them) is drawn once a reference cycle as v_k from a 2^20-cycle sequence
  (4.2 ms, periodic; its own random stream) synthesized once: each FFT bin a complex Gaussian of
  E|X_k|^2 = n f_ref S_v(f_k) / 2 and its mirror, inverse-transformed (variance = the PSD's
  integral to 125 MHz). It enters as FM through the ring's supply gain at the running code,
  df_reg = K_v(c, k) v_k, held over the cycle; the sequence is read by the reference count, so a
  snapshot repeats it.
- **Ring phase noise, an estimate** (the corner's coefficients come from the ring's ISF and
  `.noise`, benches/ring_noise.py; the test folder's are placeholders): white FM with one-sided PSD S_w = 2 (1 MHz)^2 10^(L1M/10) (f0/f_meas)^2 (L at
  constant ring power goes as f0^2), drawn once a reference cycle as a frequency offset of variance
  S_w / (2 T), so the phase random-walks with variance S_w T / 2 a cycle. Flicker FM: 13
  Ornstein-Uhlenbeck processes, poles two a decade from 100 Hz to 100 MHz, each of variance
  sigma^2 = S_w f_c ln 10 / 2; their sum has S(f) = S_w f_c / f between the outer poles (f_c the
  1/f^3 corner). Each source has its own random stream (fixed seeds).
- **Divider**: N = 2 div_p + div_s. A terminal count at DCO edge p schedules the divided rise at
  t(p) + div_delay_ps, its fall two DCO cycles later (the divider's `div` is high for two `ck`
  periods), and the next terminal count at p + N with N read at that moment (P, S load at the
  terminal count). `div_hold` high removes the pending terminal count; on its fall the first
  divided edge comes at DCO edge floor(phi) + N + div_latency_cycles (edge 1 is the first after
  the release; the divider note measures N + 1).
- **TDC** (R2): at each divided rising edge, dt = t_div - (the reference rising edge nearest in
  the period: the last one if dt < 2,000 ps, else the next one); tdc_q = the measured point nearest
  dt (the table's own steps), held until the next divided edge. The measured transfer covers
  the whole period, so the falling window (q0 = 0) and saturation are the transistors'.
- **RETIME**: ckr rises retime_cycles DCO edges after the first DCO edge at or after the
  reference's falling edge plus retime_aperture_ps, and retime_delay_ps after that edge; it falls
  the same way after each reference rising edge (retime_fall_cycles, retime_fall_delay_ps,
  retime_fall_aperture_ps; without them, as the rise).
- **TDC drift** (M3): with the line's stage delay measured at the corner and at the three drift
  conditions (tdc_tau_line_*: the ramp's end, vdd 0.665 and 0.735 V), tau is interpolated in
  temperature and in vdd (the line runs from vdd, not vreg) and each window's time axis is scaled
  by tau(corner)/tau(now) around its own reference edge before the lookup; without them the TDC
  does not drift.
- **Register writes** are taken at a ckr rising edge (reg_we held over that edge only); reads are
  combinational.
- **Snapshots**: the logic is Verilated with `--savable`; the model saves the calibrated state
  (the logic to a file, its own state by copy) and every experiment starts from it.

## Tasks and figures

Run lengths are counts of reference cycles. With `--start cal` (the default, what signoff runs)
the logic calibrates itself: RATIO = 20, CTRL = run | cal | track_en, until STATUS shows
calibration done (at most 3,000,000 cycles, 12 ms), then lock at 20. The stored table goes to
`cal_table.csv` (coarse, fine, Kp, Ki, offset and the measured K_fine count, G and tau per N).
Start-up (design review P2): the model's t = 0 is power-up (vdd at its level), where its reset
begins (8 reference cycles). `startup_band_search_us` is the ckr edge at which the logic's
sequencer enters band search (state S_CAL_BS, probed by its Verilated name) after its wait of
PWRUP_CYCLES ckr cycles from reset; `startup_vreg_settle_us` the regulator's settle from power-up
to within a race step (0.2 mV) of its DC value, as the model bench measured it (ldo.csv);
`startup_vreg_margin_us` = the first less the second, positive when vreg has settled before the
first race is timed. The DCO runs at the settled vreg from t = 0 (nothing the logic decides before
its first race depends on the DCO's frequency); the margin figure is where the start-up is judged.

- `bw` (`bw_n{10,15,20}_mhz`, `peaking_n*_db`, `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db`;
  `bw.csv`): at each N, the reference is phase-modulated by A = 20 ps at fm = fref/M, M = 500, 250,
  125, 80, 50, 40, 32, 25, 20, 16, 13, 10, 8, 6, 5 (0.5 to 50 MHz, 15 points). After 2 periods (at
  least 300 cycles) the output's time deviation x_k = k T - phi_k T / N is taken against
  m_k over whole periods (at least 8,000 cycles): H = sum x_k e^{-jw(kT-t0)} / sum m_k e^{-jw(kT-t0)}.
  The -3 dB point is interpolated in log f; peaking is the largest |H| in dB. The ring's noise stays
  on: without it the loop sits in the TDC's 9 ps zero bin and a 20 ps modulation reads up to
  +1 dB at 0.5 MHz (a dead zone, not the transfer); with it the points agree with the sampled
  loop below to 0.3 dB and its -3 dB point to 3 % (the selftest checks it).
- `relock` (`relock_cal_max_ns`, `relock_cal_timeouts`; `relock.csv`): one Euler circuit of the
  110 ordered pairs of N = 10..20, each change from the DCO's true phase where the last relock and
  a dwell of 100-400 cycles (seeded) left it. Relock = from the ckr edge that takes the RATIO write
  to the `locked` port's rise; more than 10 us counts as a time-out (figure 10,000 ns), and the
  chain waits up to 1 ms for lock before it goes on; if none comes, the chain stops there with
  relock 1e9 ns, and `relock_*_pairs` shows how many of the 110 pairs ran.
- `drift` (`drift_ramp_lock_losses[_nN]`, `drift_supply_lock_losses[_nN]`, `drift_lock_losses`,
  `bw_ramp_end_n*_mhz`, `bw_ramp_end_min_mhz`, `bw_ramp_end_max_mhz`, `relock_ramp_max_ns`,
  `relock_supply_max_ns`, `relock_max_ns`): at N = 10, 15, 20 from the calibrated state, the
  temperature ramps 100 C in 250,000 cycles (1 ms) from the corner's temperature toward the other
  end of -40..125 C, then holds; losses are falls of the `locked` port. The bandwidth is measured
  there with the gains tracking left, and (N = 20) the 110 pairs run at the ramp's end. Supply: from
  the calibrated state, vdd 0.665, 0.735, 0.665, 0.735 V, 25,000 cycles (100 us) at each, losses
  counted; (N = 20) the 110 pairs at 0.735 V, then again at 0.665 V. vdd reaches the DCO through
  the regulator (above: its step response, then its DC rejection); the TDC's line follows vdd at
  once by its tau (above); the divider and retiming delays stay at the corner's. Over the supply
  steps the model prints `supply_vreg_dc_span_mv` (v_dc(0.735) - v_dc(0.665)),
  `supply_vreg_step_peak_mv` (the largest |vreg - v_dc(vdd)| at a reference edge: the response's
  peak as the loop saw it), `supply_vreg_min_v` and `supply_vreg_max_v`.
- `jitter` (`jitter_rms_ps` and shares; `phase_noise.csv`): N = 20 (5.0 GHz), 4,000 cycles to settle,
  then 2^18 samples of theta_k = 2 pi (phi_k - phi_0 - N k); Welch (Hann, 2^16 a segment, half
  overlap, each segment's line removed); rms jitter = sqrt(integral of S_phi from 10 kHz to 100 MHz)
  / (2 pi f0). Runs: all sources; ring thermal alone; ring flicker alone; the reference alone at
  +30 dB (it then dithers the TDC itself, so the loop is linear in it), scaled 30 dB down; the
  regulator alone (vreg's noise through K_v); noiseless; all but thermal; all but flicker; all but
  the regulator. Shares: ring thermal, ring flicker and regulator (`jitter_regulator_ps`) =
  sqrt(J_all^2 - J_without^2); reference = the scaled run; TDC quantization and sigma-delta dither
  (which the logic cannot switch off) = sqrt(J_all^2 - the four shares^2); `jitter_rms_ps` (all
  sources) is the jitter row's total, the regulator in it. `jitter_only_regulator_ps` is the
  regulator's run alone (like the ring's `jitter_only_*`: without the ring's noise the TDC is
  less dithered, so an alone figure is not a share). `jitter_noiseless_ps` is the noiseless loop's limit
  cycle, not a share. The CSV holds L(f) = S_phi/2 in dBc/Hz of each single-source run, averaged
  over 20 bins a decade.
- `monitor` (`monitor_detect_races[_case]`, `monitor_false_flags`, `monitor_races_judged`):
  detection at N = 20 with tracking off, loop closed (CTRL = run) and loop held (CTRL = run |
  manual), DCO 0.5 % slow and 0.5 % fast, the error applied at a window's start and at its middle:
  the DCO table is scaled so that the reachable code (closed: the fine end the code runs to; held:
  the held code) misses N fref by 0.5 %. Races = windows judged from the onset to FAULTS[5]; the
  window running at the onset counts only if it flags; 99 = not flagged in 6 windows. False flags:
  every noise source on, tracking on, 210 judged windows, a ratio change (seeded) every 16th.
- `monchar` (the monitor's characterization, written up in the note "The frequency monitor's
  characterization"; `monchar.csv`, `monchar_blind.csv`,
  `monchar_hops.csv`; about 50 s a corner). The model sees every window the monitor takes: at
  the `ckr` edge after the race counter's `done`, a window is judged when MONCNT's window count
  moves (its count is MONCNT[11:0]) and discarded otherwise (the probe reads `race_done` and
  `moncnt` by their Verilated names). A judged count c flags when c < 2,043 or c > 2,053; every
  first flag of a trial is checked against FAULTS[5] (a flag without it ends the run). A window
  of 2,048 `ckr` cycles at a DCO error x (+ fast) holds 2,048 (1 + x) divided edges, counted
  within +-1, so it flags never for |x| <= 5/2,048 (0.244 %), always for |x| >= 6/2,048 (0.293 %),
  in a share between.
  1. Detection, N = 10, 15, 20; x = +-0.05, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5, 1, 2 %; two modes,
     tracking off in both. Held (CTRL = run | manual): the row's code c, k, no dither; the table
     is first scaled to f(c, k) s0 = N fref and at the onset to s = N fref (1 + x) / f(c, k).
     Closed (CTRL = run): the loop is first brought, with the table scaled over 80 us, to lock at
     k = 1 (x < 0) or 62 (x > 0); at the onset s = N fref (1 + x) / f(c, k_end), k_end = 0 or 63:
     the reachable code misses N fref by x, a step of x and one LSB (task `monitor` steps from
     the middle of the range, whose slew flags the onset's window at any error). Each case: 8
     onsets at (i + u_i) 2,047 / 8 cycles into a window (u_i seeded, i = 0..7), each followed by
     the onset's window and 5 complete windows. share_flagged = flags / judged over the complete
     windows (40 a case); races to flag = 1 if the onset's window flags, else the complete windows
     up to the flag; 99 = none in 5. The ring's white FM and the reference on, flicker off (its
     wander within a trial, about 0.01 % rms, is a fifth of the grid's smallest step). Columns
     `n,mode,error_pct,onsets,races_judged,share_flagged,races_to_flag_mean,races_to_flag_max`
     (the mean over the onsets that flagged, 99 if none did), and `count_min,count_max` (the
     complete windows' counts). Figures: `monchar_min_err_always_pct` (the smallest |x| of the
     grid at and above which every case, N, mode and sign flags every complete window; 99 if
     none), `monchar_max_err_never_pct` (the largest |x| at and below which no case flags any
     window, the onset's included; 0 if none), the same per mode (`..._held_pct`,
     `..._closed_pct`), `monchar_races_to_flag_max_0p3`, `_0p5`, `_1` (worst over N, modes,
     signs, onsets), `monchar_margin_0p5_counts` (the smallest |c - 2,048| - 5 in the first
     complete window at 0.5 %: how many counts a 0.5 % error is past the last passing count).
  2. False flags, every noise source on, tracking on: from the calibrated state at N = 20,
     1,024 judged windows with a seeded ratio change every 16th (`monchar_false_flags_chg`,
     `monchar_windows_judged_chg`, `monchar_windows_discarded_chg`, `monchar_ratio_changes`);
     then 192 judged windows at each of N = 10, 15, 20 with no change
     (`monchar_false_flags_n10`, `_n15`, `_n20`). `monchar_false_flags` and
     `monchar_windows_judged` are the sums (1,600 windows).
  3. Blind windows. (a) After a ratio change: from N = 20 locked, tracking off, the write of
     RATIO = 10, 15, 12, 18 at a seeded offset into a window; with no error, and with x = +-1 %
     (the band the change lands in, found by the same run with no error, at its fine end) applied
     0, 1, 2 and 4 us after the write. Per trial (`monchar_blind.csv`): the time and the windows
     ended from the write to the first judged window and to the first flag. Figures
     `monchar_blind_ratio_us_max`, `monchar_blind_ratio_windows_max`, `monchar_ratio_flag_us_max`,
     `monchar_ratio_flag_windows_max`, `monchar_ratio_band_misses` (trials whose band was not the
     one predicted; their x is not +-1 %). A window is discarded while it overlaps the change's
     blank (the write to the new lock, 2 us at most), so the first judged window ends at most
     2 us + 2 windows (18.4 us) after the write. (b) Through tracking hops: at N = 10, 15, 20
     the ramp of task `drift` (100 C in 250,000 cycles, then 1,000 held), tracking on, every
     noise source on, from one judged window after the change to N. A hop is a move of the
     coarse code by one from a locked loop (`monchar_hops_n*`, `monchar_hops`); other moves are a
     search's after a loss of lock (`monchar_hop_search_moves`; `monchar_hop_lock_losses[_nN]`
     counts the falls of `locked`). `monchar_hop_windows_judged`, `monchar_hop_windows_discarded`;
     a flag in a window with `locked` high at both ends and no fall in it is a false flag
     (`monchar_hop_false_flags`), any other (`monchar_hop_flags_unlocked`) is the monitor seeing
     the lost loop's real error. At the first two hops of each ramp (state saved at the `ckr`
     edge that moves the coarse code), x = +-1 % at the new band's fine end, tracking switched
     off at the next `ckr` edge (with it on, the tracker hops the error away), the temperature
     held where the hop was: races to flag as in 1 (`monchar_hops.csv`, `monchar_hop_trials`,
     `monchar_hop_races_to_flag_max`).
- `activity` (`lomvar_model_saif` only; the flow bench's power, design review N5): the logic's
  own switching over a window of the loop in use, written as the SAIF of `lomvar_core` (each
  bit's time high T1 and toggle count TC over the window; time in ps from the window's start).
  From the calibrated state (the 3.4 ms calibration is not in the window), every noise source on,
  tracking on (CTRL as the calibration leaves it): (1) 25,000 cycles (100 us) locked at N = 20;
  (2) RATIO = 15, its lock, 5,000 cycles, RATIO = 20, its lock, 5,000 cycles; (3) the temperature
  ramp of task `drift` (100 C in 250,000 cycles from the corner's temperature) up to the first
  tracking hop (the coarse code moving by one from a locked loop) and 5,000 cycles after it; no
  hop within the ramp ends the run. No register is read over the bus in the window. Figures:
  `activity_window_us`, `activity_ref_cycles`, `activity_locked_n20_us`, `activity_ratio_changes`,
  `activity_relock_n15_ns`, `activity_relock_n20_ns`, `activity_drift_us`,
  `activity_drift_temp_c` (the temperature's move in the ramp), `activity_hops`,
  `activity_search_moves` (other moves of the coarse code), `activity_lock_losses` (falls of
  `locked` outside the two changes). On `tests/cases/model_tt` (the ctest `model_activity`'s run,
  2026-12-21): 313.5 us, 78,387 cycles, relocks 124 and 96 ns, the hop 153 us into the ramp (with
  the 20 us after it 173 us, +17.3 C), no loss. Every evaluation of the
  logic is a dump: Verilator's recorder takes a time once, so an evaluation less than 1 ps after
  the last (a locked divided edge beside its reference edge) goes 1 ps later; skipped, the divided
  clock's pulse would be lost whole. The file is the RTL's switching at zero delay (no glitches).
  Verilator's recorder starts every bit at 0, so a bit that is 1 at the window's start carries one
  toggle it did not make: 1 in 78,387 cycles, about 3,200 transitions a second against a clock's
  500 million, nothing in the power.
- `calstate` (compare bench): calibrates (the logic's start-up), locks at `--from` and writes
  `state.txt` in the compare bench's keys: `coarseN fineN kpN kiN offsetN` for N = `--from` and
  `--to` as the logic stored them (fine and offset in fine LSB, Kp in fine LSB per TDC LSB, Ki the
  same per cycle), `phase_ps` (the locked divided edge less its reference edge, the mean over 256
  cycles, as the TDC sees it) and `step_cycles = 2`. Prints `calstate_ok = 1`.
- `step` (compare bench): `--task step --from 19 --to 20 --state FILE`, a preset start (cal = 0)
  from a file in `calstate`'s keys (all required). The model writes rows `--to` and `--from`,
  RATIO = `--from`, CTRL = run | track_en, and sets the DCO's phase at the divider's release so
  that its first divided edge lands `phase_ps` after its reference edge (the transistor deck moves
  its reference instead); RATIO = `--to` is written `step_cycles` reference cycles later. It writes
  `step.csv` (`t_ns` from the ckr edge that takes the RATIO write, at the middle of each reference
  cycle; `f_ghz` averaged over that cycle) and prints `relock_ns`; a step that does not relock in
  20 us prints `step_relock_timeout = 1` and exits 1.
- `selftest`: table and TDC checks (the supply tables returned at their vreg, df/dvreg positive);
  the regulator (a vdd step from the corner's vdd to 0.735 V: vreg at every reference edge equals
  the measured response there, then the DC value); from a preset start of the designed row at N = 20: R1 in the
  loop (the first divided edge 30 ps late lowers the integrator and the code), lock, lock held
  with no fault over 10,000 cycles with every noise source on, the measured transfer against the
  sampled loop (-3 dB within 15 %, |H| within 0.6 dB up to 20 MHz), and a restored snapshot
  repeating its run bit for bit. Prints `selftest_failures`; exit 1 on any failure.
- Every run prints `model_wall_s` and `sim_ns_per_wall_s`.

### The sampled loop

Divided edge k gives e_k; the ckr edge a reference cycle later, at (k + 1 + a) T, takes the new
code (a = 1/2 + (retime_cycles + 1/2)/N + retime_delay/T: ckr's delay after the reference rise,
0.64 at N = 20 and 0.76 at N = 10 on the test data), and its frequency step moves divided edge
k + 2 by (1 - a) of a cycle's worth and every later one by a whole one:

    P(z) = G z^-2 ((1 - a) + a z^-1) / (1 - z^-1),   L(z) = (Kp + Ki / (1 - z^-1)) P(z),   H = L / (1 + L).

### Preset start (`--start preset`)

For tests, and while the logic's calibration is not complete, the model can write every table
row itself (cal = 0) from the corner's tables, as plan section 4 means them: the band is the
highest coarse code still fast at fine 11 (the logic's k_s); the lock code k solves f(c, k) = N fref; K_fine =
-df/dk there; G = K_fine / (N fref^2 tau); Ki = (w_n/fref)^2 / G and Kp = 2 zeta sqrt(Ki/G) at
zeta = 1.2, with w_n chosen so that the sampled loop above has its -3 dB point at 10 MHz;
offset = k - k' with f(c+1, k') = f(c, k). The rows go to `preset_table.csv`. Every figure of such a
run carries the prefix `preset_`: they are never the signoff figures.

## Corner data (written by benches/model.py)

CSV, a header line, `#` lines skipped; times in ps, frequencies in Hz.

| file | columns | use |
|---|---|---|
| `dco_nom.csv`, `dco_hot.csv` or `dco_cold.csv` (the ramp's end temperature), `dco_vlo.csv`, `dco_vhi.csv` (the DCO's supply vreg at `vreg_lo_v`, `vreg_hi_v`: vref -+ 1 %, vdd held) | `coarse,fine,f_hz` | every coarse code at fine 0 and 63; fine 0, 8, ..., 56, 63 at three bands (the drift tables: fewer measured, the rest filled by the bench) |
| `ldo.csv` | `name,value` | the regulator at the DCO's load: `vdd_lo_v`, `vdd_hi_v` (0.665, 0.735), `vreg_at_vdd_lo_v`, `vreg_at_vdd_v`, `vreg_at_vdd_hi_v` (its DC output there), `step_dvdd_v` (0.070), `startup_settle_ns` (power-up to within 0.2 mV); the bench adds `load_ua`, `load_ua_per_v`, `idd_ua` (not read) |
| `ldo_step.csv` | `t_ns,dvreg_up_v,dvreg_dn_v` | vreg's move after a vdd step of +70 / -70 mV, its mean over each 4 ns, rows every 4 ns from 0 (the step's mid-edge; t_ns the period's start) |
| `ldo_noise.csv` | `f_hz,svreg_v2_hz` | vreg's one-sided noise PSD with vref's, f rising |
| `ldo_start.csv` | `t_ns,vreg_v` | the power-up run every 4 ns (not read; for the plot and the reader) |
| `tdc.csv` | `dt_ps,q` | q = the 16 flops, bit i = q_i, for dt from -2,000 to +2,000 ps |
| `delays.csv` | `name,value` | `div_delay_ps`, `div_latency_cycles`, `retime_cycles`, `retime_delay_ps`, `tdc_tau_ps` (used by the preset start only); optional: `retime_aperture_ps`, `retime_fall_cycles`, `retime_fall_delay_ps`, `retime_fall_aperture_ps`, `tdc_tau_line_ps`, `tdc_tau_line_ramp_ps`, `tdc_tau_line_vlo_ps`, `tdc_tau_line_vhi_ps` |
| `noise.csv` | `name,value` | `white_fm_dbc_1mhz` (L at 1 MHz from white FM alone at `f_meas_hz`), `flicker_corner_hz`, `f_meas_hz` |
| `corner.csv` | `name,temp_c,vdd_v,temp_ramp_end_c,vreg_v,vreg_lo_v,vreg_hi_v` (one row), or `name,value` rows | the corner; vreg_v = vref (the tables' supply) |

## Test data

`tests/cases/model_tt/` is a tt-shaped corner folder written by `model/tests/make_case_tt.py`
from the first cut's measured notes, not from a new simulation: the DCO note's fmax, fmin, band
8 ends, K_fine at both ends of the fine range and carry steps (fitted to f = F0/(1 + (c(1+bc) +
r w(k/63))/c0)); its -1,113 ppm/C and 1.58 %/% of supply as a +100 C table and tables at vreg
= vref -+ 1 % (0.6138, 0.6262 V about 0.620 V; an estimate);
the TDC note's tt transfer thresholds in both windows; the divider note's 21.04 ps and N + 1; the
retiming note's two cycles and 52 ps; the line's tau +11 % at +100 C and -/+8 % at 0.665 / 0.735 V
(the design review's M3 figures); noise placeholders (-80 dBc/Hz at 1 MHz at 5 GHz, the
review's L7 bound, and a 1 MHz flicker corner); the regulator's first cut as the model bench's
development run measured it at tt (2026-12-21; DC points, the response's 4 ns means, the noise at
ten frequencies, the start-up settle; the cell has moved on since: test inputs, not its figures).
`step_19_20.state` is the step test's start.
