#!/usr/bin/env python3
"""Whole-loop bench of Lomvar: the plain deck benches/loop.sp (the analog top on transistors, the
logic through d_cosim), and the open-loop DCO deck benches/loop_floor.sp for the numerical floor,
run at one corner (docs/loop.md).

This script only writes the small files the deck includes (benches/loopdeck.py), runs the deck
as it stands in the run folder, and reads what it wrote. `cd DIR && ngspice -b loop.sp` reruns it.

Bench `loop` (plan section 8): N = 20 from preset codes measured in this run (benches/loop_dco.sp,
one run a code), a reference phase step that saturates the TDC, trap at `--steps` steps a DCO
cycle throughout. The step follows the corner's own delays: the run pauses at the first divided
edge after the `run` write, and the reference edges from 7 ns after `run` on are set so that this
edge lands `--start-ps` (350 ps) before its reference edge; then it resumes (benches/loop.sp, the
control block). The fine preset carries the FINE register's fraction, measured through the
regulator (benches/loopdeck.py, preset_codes). Prints, as
`name = number` lines:
  locked          1 when the lock flag is set and, over the last 32 reference cycles, every TDC
                  error is within 2 LSB and the mean output period within 0.1 % of 200 ps (row lock)
  lock_ns         the `run` write's time to the lock flag
  power_mw        analog supply power over the last 32 reference cycles (row power), by supply too:
                  vdco (the regulator with the DCO and OBUF's first stage behind it), vtdc, vdiv,
                  vret, vbuf at vdd and the regulator's reference input at vref (power_lref_uw)
  vreg_mv, vreg_err_mv   the regulator's output over that window, and its distance from vref
  start_err_lsb, start_phase_ps, e_max_abs_lsb, period_err_pct
  jit_period_rms_ps, jit_c2c_rms_ps, jit_pp_ps, tie_pp_ps, tie_rms_ps   deterministic jitter of
                  clk_out over the last 32 reference cycles; TIE against the ideal clock at the
                  reference's rate / N on the window's mean phase (fit-free; design review L1)
  floor_...       the same five from the open-loop DCO and OBUF at the preset code and the same
                  step over 32 reference cycles (benches/loop_floor.sp; its TIE against its own
                  mean period): the step's numerical floor, without the loop's events (a lower
                  bound; --floor-in-deck puts the copy in the loop deck, about +50 % time)
  start_asked_ps  the first divided edge's phase asked (-350: early), start_step_ps the reference
                  step that the deck made from its edge, start_miss_ps the edge less the asked,
                  start_div_after_run_ns the edge's time after the `run` write
  preset_fine, preset_reg_ratio   the fine preset (with its fraction) and f(regulated) / f(ideal
                  vref) at its integer code
  max_step_ps, time_points, sim_wall_s (the bench's), deck_wall_s, sim_span_ns and s_per_sim_ns
                  (the loop deck's wall time, simulated span and seconds a simulated ns)
  cosim_leads, cosim_lead_ps_max   d_cosim's notes of the logic leading the analog time (a lead
                  of 4 ps or more fails the bench: benches/loopdeck.py)
Compare mode (bench `compare`, called by benches/model.py):
  loop.py --compare --state STATE --out DIR
runs the same deck at N = 19 from the codes in STATE (key = value lines: coarse19 fine19 kp19 ki19
offset19 coarse20 fine20 kp20 ki20 offset20 phase_ps step_cycles; fine and offset in fine LSB,
Kp in fine LSB per TDC LSB, Ki in fine LSB per TDC LSB per cycle; phase_ps the first divided edge
less its reference edge), writes RATIO <- 20 step_cycles reference cycles after the `run` write,
runs --after-cycles reference cycles past it, and writes DIR/traj_tr.csv `t_ns,f_ghz`: the output
frequency over each reference cycle from clk_out's edges, t_ns at the cycle's end from the ckr edge
that takes the RATIO write. Prints relock_ns (that edge to `locked` high; -1 and exit 1 when it
never locks), start_phase_ps (as simulated: the deck places it from nominal delays; the compare
bench starts the model's step from it, benches/model.py), vreg_mv (from the RATIO write on),
cosim_leads, cosim_lead_ps_max, sim_wall_s, deck_wall_s, sim_span_ns, s_per_sim_ns. The compare
deck (pre = 1 in benches/loop.sp) writes the table's rows before `run` on a 1 GHz bench clock, so
`run` comes at 21.5 ns, two reference cycles before the step, and it ends LOCK_AFTER_CYCLES
reference cycles after the lock flag's first rise after the step (or after --after-cycles).
Both decks run trap at most min(DCO cycle / --steps, 4 ps) a step, with the step guard's short
steps around each edge of the TDC's flop clock and over the uic start (benches/loop.sp).
Stand-alone (no signoff), the header is written for the typical corner of the locked limits.
"""
import argparse
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopdeck as ld  # noqa: E402

FREF, TREF = ld.FREF, ld.TREF
# `run` row to the ckr edge that takes it: the reference falls 2.5 ns after the row and ckr follows
# it by one DCO period or less plus the retimer's delay (0.59 ns in the compare run at tt of
# 2026-12-20, development session; 0.4 ns in the first cut's loop runs), so the first divided edge's
# phase lands within about one DCO period of the one asked for: the bench prints the one it got.
RUN_TO_DIV_S = 3.09e-9
SHIFT_AFTER_RUN_S = 7.0e-9  # reference edges from here on carry the phase step
# The start (bench `loop`): the first divided edge is asked to land START_EARLY_PS before its
# reference edge. Past 1.5 TDC spans at the corners' stages: 245 ps at 10.2 ps (tt, wires = 2),
# 261 ps at 10.86 ps (ss, wires = 1), 168 ps at the design's 7.0 ps that the bench checks; at
# ss with doubled wires (16.1 ps from the lines, no transfer yet) 350 ps is 1.36 spans, still
# 2.7 times the 129 ps (8 stages) where the TDC saturates. Inside the reference's low half
# period (2,000 ps): a divided edge that comes while the reference is low reads e = -8 (q0 = 0,
# saturated early); one over 2 ns early would come in the previous reference's high half and
# read late. Not larger: a saturated TDC pulls the phase in by about 48 ps a reference cycle
# (4 Kp at |e| = 8), and each 100 ps more start delays the settling by 2-3 cycles, which the
# 58-cycle run (window from cycle 26; W-1's lock flags at 114 and 142 ns) has little room for.
START_EARLY_PS = 350.0
# The start's pause: the first divided edge comes about 7.1-7.5 ns after the `run` write (the ckr
# edge that takes `run`, then N + 1 DCO cycles); none by 10.5 ns (3 ns for slower delays) fails.
START_LIMIT_S = 10.5e-9
COMPARE_SLOT_LAG_S = 1.0e-9  # the compare deck's write slots: [4k + 1.5, 4k + 5.5] ns
# The hand-over from the bench clock to ckr: at 4k + 2.9 ns, where ckr is low whatever the corner's
# retiming delay d (ckr falls at 4k + 1 + d and rises at 4k + 3 + d, d 0.3-1.5 ns: the DCO's period
# and a flop's delay, from its reset codes' 2.3 GHz to 5 GHz), and the bench clock's last rise is
# over. `run` goes in on ckr in the slot from 4k + 1.5 ns (the compare deck's slot phase).
PRE_SWITCH_S = 22.9e-9       # the compare deck: the hand-over (the table's 13 rows end at 18.5 ns)
PRE_RUN_S = 21.5e-9          # the compare deck's `run` slot, taken at ckr's rise near 23.6 ns
LOOP_SWITCH_S = 14.9e-9      # bench `loop`: the hand-over (its four to six preset rows end by 11.5 ns)
LOOP_RUN_S = 13.5e-9         # bench `loop`: the `run` slot (4k + 1.5 ns), taken at ckr's rise near 15.6 ns
LOCK_AFTER_CYCLES = 4        # the compare deck runs this many reference cycles past the lock flag
# The largest step, whatever the ratio (design review N6): the DCO's cycle / --steps alone would
# give 8 ps at N = 10, twice the step at which the TDC's lines and flops were run in the loop at
# N = 20 (L-1, R-3: 4 ps); inside the step guard's windows the flops get 1 ps or less at any step.
# Just under 4 ps: on a grid of exactly 4.000 ps (every reference corner, at 1 ns + 2k ns and
# 10 ps later, lies on it) the floor deck reached the reference's breakpoint at 33 ns a rounding
# error short, took a 5e-24 s step and aborted ("timestep too small"; docs/failures.md 93). L-1
# and R-3 ran at 3.99972 ps, from the measured preset's 5.0004 GHz.
TMAX_S = 3.9996e-12


def fail(msg, code=1):
    print(f"loop bench: {msg}", file=sys.stderr)
    sys.exit(code)


def fine_word(fine):
    """FINE register: first cut an integer code; contract [5:0] integer, [15:8] fraction."""
    if ld.REGMAP == "first_cut":
        return int(round(fine))
    q = int(round(fine * 256))
    return ((q >> 8) & 0x3F) | ((q & 0xFF) << 8)


def row_writes(n, coarse, fine, kp, ki, offset=0.0, tsel=ld.RESET["tsel"]):
    """Writes of one table row (contract) or of the presets (first cut); `tsel` is the table
    select before these writes. The contract's table rows have no reset value (latches, design
    review Q5): a row is valid, and a start from it taken, only once all five fields are written,
    so every field is written, reset values too (the first cut's registers keep their resets)."""
    w = []
    if ld.REGMAP == "contract" and n != tsel:
        w.append(("tsel", n))
    for name, val in (("coarse", coarse), ("fine", fine_word(fine)), ("kp", int(round(kp * 4096))),
                      ("ki", int(round(ki * 65536)))):
        if ld.REGMAP == "contract" or val != ld.RESET[name]:
            w.append((name, val))
    if ld.REGMAP == "contract":
        w.append(("offset", int(round(offset * 256)) & 0xFFFF))
    return w


def preset_writes(n, coarse, fine, kp, ki):
    w = row_writes(n, coarse, fine, kp, ki)           # the row first: RATIO loads it (contract)
    if n != ld.RESET["ratio"]:
        w.append(("ratio", n))
    return w + [("ctrl", ld.CTRL_RUN)]


SETUP_ONLY = False




def run_loop(env, work, rows, n, tstop, tw0, tstep, phase_shift_s, t_run, flr_code, start_s=None, pre=None):
    """One run of the loop deck. Compare mode: the reference's step phase_shift_s (placed from
    nominal delays) is in its PWL, and `pre` = (n_pre, t_switch, t_lock_from, t_after): the first
    n_pre rows go in on the bench clock before t_switch (benches/loop.sp, pre = 1), and the run
    ends t_after after the lock flag's first rise after t_lock_from (or at tstop). Bench `loop`
    (start_s given): the deck places the step itself from its own first divided edge after `run`
    (auto = 1, benches/loop.sp)."""
    if pre:
        n_pre, t_switch, t_lk, t_after = pre
        ld.write_vectors(work, rows, rows[-1][0] + 4e-9, t_rst=ld.PRE_RST_S,
                         slot=[ld.PRE_PERIOD_S] * n_pre + [4e-9] * (len(rows) - n_pre))
        ld.write_pre(work, env.vdd, n_pre, t_switch)
    else:
        ld.write_vectors(work, rows, rows[-1][0] + 4e-9)
        ld.write(work, "loop_pre.inc", "* no bench clock: the logic's clock is ckr (benches/loop.sp)\n")
    ld.write_cosim(work)
    ld.write_ic(work)
    ld.write_guard(work, env.blocks.get("tdc") != "behav", "ckl" if pre else None)
    shift_from = t_run + SHIFT_AFTER_RUN_S
    params = {"tstep": f"{tstep:.6e}", "tstop": f"{tstop:.6e}", "tw0": f"{tw0:.6e}",
              "flr": 1 if flr_code else 0, "flr_coarse": flr_code[0] if flr_code else 32,
              "flr_fine": flr_code[1] if flr_code else 32, "ratio_n": n}
    if pre:
        params.update({"pre": 1, "tlk": f"{t_lk:.6e}", "tafter": f"{t_after:.6e}"})
    pauses = (1 if start_s is not None else 0) + (2 if pre and t_lk > 0 else 0)
    with open(os.path.join(work, "loop_ref.inc"), "w") as fh:
        if start_s is None:
            fh.write(ld.ref_pwl(env.vdd, tstop, shift_from, phase_shift_s))
        else:
            fh.write(ld.ref_auto(env.vdd, tstop, shift_from))
            k = 0
            while 1e-9 + k * TREF < shift_from:
                k += 1
            # the first reference edge from shift_from on: its PWL corner, crossing 5 ps later
            params.update({"auto": 1, "trun": f"{t_run:.6e}", "start_s": f"{start_s:.6e}",
                           "tref1x": f"{1e-9 + k * TREF + 5e-12:.6e}",
                           "tlim": f"{t_run + START_LIMIT_S:.6e}"})
    ld.write_params(work, params)
    if SETUP_ONLY:
        import shutil
        shutil.copyfile(os.path.join(ld.ROOT, "benches", "loop.sp"), os.path.join(work, "loop.sp"))
        print(f"# the run folder {work} is ready: cd there and run ngspice -b loop.sp", file=sys.stderr)
        sys.exit(0)
    # One start: trap's uic start with the step guard's first window (benches/loop.sp). Before the
    # guard, an abort at ff in the first 58 ps was run again with the supplies ramped over 500 ps
    # (docs/failures.md 53); that second way is gone: with the regulator's .ic start it would start
    # vreg above a supply at 0 V, and the guard's window takes the start through at ff.
    t_deck = time.time()
    text = ld.run_deck(work, "loop.sp", "loop.log", pauses=pauses)
    t_deck = time.time() - t_deck
    for m in re.finditer(r"^autostart: (no divided edge.*|the start step is outside.*)$", text, re.M):
        raise ld.BenchError(f"loop.log: {m.group(1)}")
    if "loop deck done" not in text:
        raise ld.BenchError("loop.log: the deck did not reach its end")
    cur = ld.meas_values(text, [f"i_{b}" for b in ("dco", "tdc", "div", "ret", "buf", "lref")] + ["v_reg"])
    leads = ld.cosim_leads(text)
    cur["cosim_leads"], cur["cosim_lead_ps_max"] = len(leads), round(max(leads, default=0.0) * 1e12, 4)
    t, cols = ld.read_wrdata(os.path.join(work, "loop.dat"))
    m = re.search(r"^lockstop: lock flag at (\S+), the run ends at (\S+)$", text, re.M)
    t_end = float(m.group(2)) if (pre and t_lk > 0 and m) else tstop
    if t[-1] < t_end * 0.9999:
        raise ld.BenchError(f"the run stopped at {t[-1]:.4e} s, before {t_end:.4e} s")
    # the deck's own cost: its wall time, the simulated span and the seconds a simulated ns
    cur["deck_wall_s"] = round(t_deck, 1)
    cur["sim_span_ns"] = round(t[-1] * 1e9, 2)
    cur["s_per_sim_ns"] = round(t_deck / (t[-1] * 1e9), 2)
    return t, cols, cur


FLOOR_LEAD_S = 3e-9      # the floor deck's DCO starts and settles before its 32-cycle window


def start_floor(env, work, coarse, fine, tstep):
    """The numerical floor: benches/loop_floor.sp at the preset code and the loop's step, its
    window [FLOOR_LEAD_S, FLOOR_LEAD_S + 32 T]. It needs nothing of the loop deck, so it runs
    beside it (one more single-threaded ngspice for about a twentieth of the loop deck's time;
    the same core-minutes, five fewer on CI's longest path: run R-4's floor took about 5 minutes
    after a 94-minute loop deck). finish_floor returns the edge tool's figures there."""
    tstop = FLOOR_LEAD_S + 32 * TREF
    ld.write(work, "loop_floor_param.inc", "* Lomvar loop bench, floor deck parameters (benches/loop.py)\n"
             f".param coarse={coarse} fine={fine} tstep={tstep:.6e} tstop={tstop:.6e}\n"
             ".csparam tstep={tstep}\n.csparam tstop={tstop}\n")
    ld.write(work, "loop_floor_ref.inc", ld.ref_pwl(env.vdd, tstop, tstop + 1, 0.0))
    return ld.start_deck(work, "loop_floor.sp", "loop_floor.log"), tstop, time.time()


def finish_floor(env, work, started):
    job, tstop, t_start = started
    text = ld.finish_deck(job)
    if "loop floor deck done" not in text:
        raise ld.BenchError("loop_floor.log: the deck did not reach its end")
    t, _ = ld.read_wrdata(os.path.join(work, "loop_floor.dat"))
    if t[-1] < tstop * 0.9999:
        raise ld.BenchError(f"the floor run stopped at {t[-1]:.4e} s, before {tstop:.4e} s")
    figs = ld.edge_tool(os.path.join(work, "loop_floor.dat"), FLOOR_LEAD_S, tstop, "f_", env.vdd / 2, "mean")
    return figs, round(os.path.getmtime(os.path.join(work, "loop_floor.log")) - t_start, 1)


def readback(t, ebus, rows, vdd, n_pre=0):
    """Every write but CTRL reads back at the end of its slot (rdata follows reg_addr): 4 ns, or
    1 ns for the first n_pre rows (the compare deck's bench clock)."""
    for k, (tw, name, val) in enumerate(rows):
        if name == "ctrl":
            continue
        slot = ld.PRE_PERIOD_S if k < n_pre else 4e-9
        got = int(round(ld.value_at(t, ebus, tw + slot - 0.1e-9)))
        if got != val & 0xFFFF:
            raise ld.BenchError(f"register {name} reads back {got}, not the {val} written")


def fresh_errors(t, ebus, ck_up, t_from, t_to):
    """TDC errors of the fresh samples (E_RB: fresh count in [15:8], the last fresh e in [4:0]),
    read 2 ns after each ckr rising edge."""
    out, last = [], None
    for tc in ck_up:
        if not t_from <= tc < t_to:
            continue
        w = int(round(ld.value_at(t, ebus, tc + 2e-9)))
        cnt, e = w >> 8, w & 0x1F
        e = e - 32 if e & 0x10 else e
        if last is not None and cnt != last:
            out.append((tc, e))
        last = cnt
    return out


def start_phase(t, ref, div, t_run, vdd):
    ref_up = ld.crossings(t, ref, vdd / 2)
    div_up = [x for x in ld.crossings(t, div, vdd / 2) if x > t_run]
    if not div_up or not ref_up:
        raise ld.BenchError("no divided or reference edge after the start of the loop")
    near = min(ref_up, key=lambda r: abs(r - div_up[0]))
    return round((div_up[0] - near) * 1e12, 1)


def loop_bench(args, env, work, t0):
    n = args.n
    preset = ld.preset_codes(env, n * FREF)
    print(f"# preset: coarse {preset['coarse']} fine {preset['fine']:.4f} for {preset['f_code']/1e9:.4f} GHz "
          f"(band {preset['f_lo']/1e9:.4f} to {preset['f_hi']/1e9:.4f} GHz, "
          f"K_fine {preset['kfine']/1e6:.2f} MHz a LSB; fine {preset['fine_reg_code']} through the regulator "
          f"{preset['f_int_reg']/1e9:.5f} GHz, {preset['reg_ratio']:.5f} of its ideal-vref frequency)",
          file=sys.stderr)
    kp, ki = ld.gains(preset["kfine"], n, ld.TAU_PS_DESIGN)
    kp = args.kp if args.kp is not None else kp
    ki = args.ki if args.ki is not None else ki
    # The presets go in on the bench clock (benches/loop.sp pre = 1) and `run` on ckr, as in the
    # compare deck, `run` at LOOP_RUN_S instead of 32.5 ns (five writes on ckr from 16.5 ns).
    writes = preset_writes(n, preset["coarse"], preset["fine"], kp, ki)
    pre = ld.pre_rows(writes[:-1])
    if pre and pre[-1][0] + ld.PRE_PERIOD_S > LOOP_RUN_S - 0.5e-9:
        raise ld.BenchError(f"{len(pre)} rows on the bench clock do not end before `run` at {LOOP_RUN_S * 1e9:.1f} ns")
    rows = pre + ld.reg_rows(writes[-1:], LOOP_RUN_S)
    t_run = rows[-1][0]
    tstop = t_run + args.cycles * TREF
    tw0 = max(tstop - 32 * TREF, t_run)      # a run under 32 cycles (a test of the start) fails below
    tstep = min(1.0 / (preset["f_code"] * args.steps), TMAX_S)
    flr_code = (preset["coarse"], preset["fine_int"]) if args.floor_in_deck else None
    floor = None if (args.floor_in_deck or SETUP_ONLY) else start_floor(env, work, preset["coarse"], preset["fine_int"], tstep)
    # The start step from the corner's own first divided edge, placed by the deck itself.
    try:
        t, cols, cur = run_loop(env, work, rows, n, tstop, tw0, tstep, None, t_run, flr_code,
                                start_s=args.start_ps * 1e-12, pre=(len(pre), LOOP_SWITCH_S, 0.0, 0.0))
    except BaseException:
        if floor:
            floor[0][0].kill()
        raise
    clk, locked, fault, ref, div, ckr, ebus = cols[:7]
    vdd = env.vdd
    readback(t, ebus, rows, vdd, len(pre))
    figs = {}
    figs["preset_coarse"], figs["preset_fine"] = preset["coarse"], round(preset["fine"], 4)
    figs["preset_reg_ratio"] = round(preset["reg_ratio"], 6)
    figs["start_asked_ps"] = -args.start_ps
    # the step the deck made: the first reference edge from SHIFT_AFTER_RUN_S after `run` on,
    # before (tref1x) and after the move
    k = 0
    while 1e-9 + k * TREF < t_run + SHIFT_AFTER_RUN_S:
        k += 1
    t_ref1 = 1e-9 + k * TREF + 5e-12
    div_up = [x for x in ld.crossings(t, div, vdd / 2) if x > t_run]
    moved = [r for r in ld.crossings(t, ref, vdd / 2) if div_up and r > div_up[0]]
    if not div_up or not moved:
        raise ld.BenchError("no divided edge after `run`, or no reference edge after it")
    figs["start_step_ps"] = round((t_ref1 - moved[0]) * 1e12, 1)
    figs["start_div_after_run_ns"] = round((div_up[0] - t_run) * 1e9, 4)
    t_lock = next((tt for tt, v in zip(t, locked) if tt > t_run and v > vdd / 2), None)
    figs["lock_flag"] = int(locked[-1] > vdd / 2)
    figs["lock_ns"] = round((t_lock - t_run) * 1e9, 2) if t_lock else -1
    figs["fault_flag"] = int(fault[-1] > vdd / 2)
    ck_up = ld.crossings(t, ckr, vdd / 2)
    e_start = fresh_errors(t, ebus, ck_up, t_run + 4.5e-9, t_run + 80e-9)
    figs["start_err_lsb"] = e_start[0][1] if e_start else -99
    figs["start_phase_ps"] = start_phase(t, ref, div, t_run, vdd)
    figs["start_miss_ps"] = round(figs["start_phase_ps"] + args.start_ps, 1)
    print(f"# start: first divided edge {figs['start_phase_ps']} ps from its reference edge "
          f"({-args.start_ps:.0f} asked), first fresh errors {[e for _, e in e_start[:6]]}", file=sys.stderr)
    if abs(figs["start_miss_ps"]) > 10:
        print(f"# the first divided edge landed {figs['start_miss_ps']} ps off the one asked",
              file=sys.stderr)
    e_win = [e for _, e in fresh_errors(t, ebus, ck_up, tw0 - TREF, tstop - 2.5e-9)]
    if len(e_win) < 28:
        raise ld.BenchError(f"only {len(e_win)} fresh TDC samples in the last 32 reference cycles")
    figs["e_max_abs_lsb"] = max(abs(e) for e in e_win)
    figs["fresh_samples_window"] = len(e_win)
    # Deterministic jitter over the last 32 reference cycles, and the floor from the copy.
    t_ideal_ps = 1e12 / (n * FREF)
    jit = ld.edge_tool(os.path.join(work, "loop.dat"), tw0, tstop, "w_", vdd / 2, repr(t_ideal_ps))
    if args.floor_in_deck:
        flo = ld.edge_tool(os.path.join(work, "loop_floor.dat"), tw0, tstop, "f_", vdd / 2, "mean")
    else:
        flo, figs["floor_wall_s"] = finish_floor(env, work, floor)
    figs["period_ps"] = jit["w_period_ps"]
    figs["period_err_pct"] = round(abs(jit["w_period_ps"] - t_ideal_ps) / t_ideal_ps * 100, 4)
    for pre, src, k in (("jit_", jit, "w_"), ("floor_", flo, "f_")):
        figs[pre + "period_rms_ps"] = round(src[k + "period_jitter_rms_ps"], 5)
        figs[pre + "c2c_rms_ps"] = round(src[k + "c2c_rms_ps"], 5)
        figs[pre + "pp_ps"] = round(src[k + "period_jitter_pp_ps"], 5)
    figs["tie_pp_ps"] = round(jit["w_tie_ideal_pp_ps"], 5)
    figs["tie_rms_ps"] = round(jit["w_tie_ideal_rms_ps"], 5)
    figs["floor_tie_pp_ps"] = round(flo["f_tie_ideal_pp_ps"], 5)
    figs["floor_tie_rms_ps"] = round(flo["f_tie_ideal_rms_ps"], 5)
    figs["floor_period_ps"] = round(flo["f_period_ps"], 4)
    # Every supply the deck holds: vdco (the regulator, and behind it the DCO and the output
    # buffer's first stage), vtdc, vdiv, vret, vbuf at vdd, and the regulator's reference at vref.
    total = 0.0
    for b in ("dco", "tdc", "div", "ret", "buf", "lref"):
        p = -cur[f"i_{b}"] * (env.vref if b == "lref" else vdd)
        figs[f"power_{b}_uw"] = round(p * 1e6, 3 if b == "lref" else 2)
        total += p
    figs["power_mw"] = round(total * 1e3, 4)
    figs["vreg_mv"] = round(cur["v_reg"] * 1e3, 2)
    figs["vreg_err_mv"] = round((cur["v_reg"] - env.vref) * 1e3, 2)
    figs["cosim_leads"], figs["cosim_lead_ps_max"] = cur["cosim_leads"], cur["cosim_lead_ps_max"]
    # The run's own steps: at most tstep (>= 50 a DCO cycle) everywhere after the start.
    steps = [b - a for a, b in zip(t, t[1:]) if a > 1e-9]
    figs["max_step_ps"] = round(max(steps) * 1e12, 3)
    figs["time_points"] = len(t)
    figs["steps_per_cycle_min"] = round(1e12 / preset["f_code"] / figs["max_step_ps"], 1)
    if figs["steps_per_cycle_min"] < 50:
        raise ld.BenchError(f"time steps up to {figs['max_step_ps']} ps: under 50 a DCO cycle")
    span_ps = 16 * ld.TAU_PS_DESIGN
    start_ok = abs(figs["start_err_lsb"]) == 8 and abs(figs["start_phase_ps"]) >= 1.5 * span_ps
    if not start_ok:
        print(f"# the start did not saturate the TDC by 1.5 spans ({1.5 * span_ps:.0f} ps): first "
              f"error {figs['start_err_lsb']}, phase {figs['start_phase_ps']} ps", file=sys.stderr)
    figs["start_saturated"] = int(start_ok)
    figs["locked"] = int(start_ok and figs["lock_flag"] == 1 and figs["e_max_abs_lsb"] <= 2
                         and figs["period_err_pct"] <= 0.1)
    for k in ("deck_wall_s", "sim_span_ns", "s_per_sim_ns"):
        figs[k] = cur[k]
    figs["sim_wall_s"] = round(time.time() - t0, 1)
    return figs, 0


def read_state(path):
    keys = ("coarse19", "fine19", "kp19", "ki19", "offset19", "coarse20", "fine20", "kp20", "ki20",
            "offset20", "phase_ps", "step_cycles")
    st = {}
    for ln in open(path):
        ln = ln.split("#")[0].strip()
        if not ln:
            continue
        k, sep, v = ln.partition("=")
        if not sep:
            raise ld.BenchError(f"{path}: not a key = value line: {ln}")
        st[k.strip()] = float(v)
    missing = [k for k in keys if k not in st]
    if missing:
        raise ld.BenchError(f"{path}: missing {', '.join(missing)}")
    if not (1 <= st["step_cycles"] <= 5 and st["step_cycles"] == int(st["step_cycles"])):
        raise ld.BenchError(f"{path}: step_cycles must be a whole number 1..5")
    return st


def compare(args, env, work, t0):
    st = read_state(args.state)
    c19, c20 = int(st["coarse19"]), int(st["coarse20"])
    if ld.REGMAP == "contract":
        start = (row_writes(19, c19, st["fine19"], st["kp19"], st["ki19"], st["offset19"])
                 + row_writes(20, c20, st["fine20"], st["kp20"], st["ki20"], st["offset20"], tsel=19)
                 + [("ratio", 19), ("ctrl", ld.CTRL_RUN)])
        step = [("ratio", 20)]
    else:
        # First cut: no code table. The presets of 19 start the loop; at the step RATIO, then the
        # coarse code and gains of 20 are written while it runs (the fine code stays the
        # integrator's: the first cut loads FINE only while the loop is open).
        start = preset_writes(19, c19, st["fine19"], st["kp19"], st["ki19"])
        step = [("ratio", 20)] + [w for w in row_writes(20, c20, st["fine20"], st["kp20"], st["ki20"])
                                  if w[0] != "fine"]
    # The table's rows, RATIO and the rest go in on the bench clock (1 GHz, benches/loop.sp pre =
    # 1) from 5.5 ns; the logic is handed to ckr at PRE_SWITCH_S, while ckr is low (it is low from
    # about 1.9 to 3.3 ns after each reference rise at 1 + 4k ns: docs/loop.md), and `run` goes in
    # on ckr in the slot [PRE_RUN_S, PRE_RUN_S + 4 ns], whose ckr edge comes about 2 ns after it
    # changes. The compare deck's slots keep their phase, COMPARE_SLOT_LAG_S after the loop
    # bench's (at ss the DCO at its reset codes put a ckr edge 0.16 ns into a slot that began on
    # the loop bench's phase, and that write was lost: docs/failures.md, 58).
    pre = ld.pre_rows(start[:-1])
    if pre[-1][0] + ld.PRE_PERIOD_S > PRE_RUN_S - 0.5e-9:
        raise ld.BenchError(f"{len(pre)} rows on the bench clock do not end before `run` at {PRE_RUN_S * 1e9:.1f} ns")
    rows = pre + ld.reg_rows(start[-1:], PRE_RUN_S)
    t_run = rows[-1][0]
    t_slot = t_run - COMPARE_SLOT_LAG_S          # the loop bench's slot phase, which the delays below assume
    t_step = t_run + 4e-9 * int(st["step_cycles"])
    rows += ld.reg_rows(step, t_step)
    tstop = t_step + args.after_cycles * TREF
    f19 = 19 * FREF
    # The first divided edge comes N + 1 DCO cycles after the ckr edge that takes `run`; the
    # reference edge after it is moved so that this edge lands phase_ps after it (nominal delays).
    t_div1 = t_slot + RUN_TO_DIV_S + 20 / f19
    shift = (t_slot + 8.5e-9) - t_div1 + st["phase_ps"] * 1e-12
    tstep = min(1.0 / (20 * FREF * args.steps), TMAX_S)
    # The run ends LOCK_AFTER_CYCLES reference cycles after the lock flag's first rise 4 ns after
    # the RATIO write (its ckr edge drops the flag about 2 ns after the write), or at tstop.
    t, cols, cur = run_loop(env, work, rows, 19, tstop, t_step, tstep, shift, t_run, None,
                            pre=(len(pre), PRE_SWITCH_S, t_step + 4e-9, LOCK_AFTER_CYCLES * TREF))
    clk, locked, fault, ref, div, ckr, ebus = cols[:7]
    vdd = env.vdd
    readback(t, ebus, rows, vdd, len(pre))
    figs = {"start_phase_ps": start_phase(t, ref, div, t_run, vdd)}
    figs["vreg_mv"] = round(cur["v_reg"] * 1e3, 2)    # the regulator's output from the step on
    figs["cosim_leads"], figs["cosim_lead_ps_max"] = cur["cosim_leads"], cur["cosim_lead_ps_max"]
    ck_up = ld.crossings(t, ckr, vdd / 2)
    t_edge = next((c for c in ck_up if c > t_step), None)
    if t_edge is None:
        raise ld.BenchError("no ckr edge after the RATIO write")
    if ld.value_at(t, locked, t_edge + 1e-9) > vdd / 2:
        raise ld.BenchError("`locked` did not fall at the RATIO write")
    was_locked = ld.value_at(t, locked, t_edge - 0.1e-9) > vdd / 2
    t_lock = next((tt for tt, v in zip(t, locked) if tt > t_edge + 1e-9 and v > vdd / 2), None)
    figs["locked_before_step"] = int(was_locked)
    # A run that ends before the lock flag rises is a measured outcome, not a failed run: it says
    # so (relock_seen = 0) and prints no relock time; the comparison of the trajectories stands.
    figs["relock_seen"] = int(t_lock is not None)
    if t_lock:
        figs["relock_ns"] = round((t_lock - t_edge) * 1e9, 2)
    # Output frequency over each reference cycle: clk_out's edge count, interpolated at the
    # reference edges.
    ck = ld.crossings(t, clk, vdd / 2)
    refs = [r for r in ld.crossings(t, ref, vdd / 2) if r > t_run and r <= ck[-1]]

    def phase(tx):
        i = ld.bisect.bisect_right(ck, tx) - 1
        if i < 0 or i + 1 >= len(ck):
            return None
        return i + (tx - ck[i]) / (ck[i + 1] - ck[i])

    with open(os.path.join(work, "traj_tr.csv"), "w") as fh:
        fh.write("t_ns,f_ghz\n")
        for a, b in zip(refs, refs[1:]):
            pa, pb = phase(a), phase(b)
            if pa is not None and pb is not None:
                fh.write(f"{(b - t_edge) * 1e9:.4f},{(pb - pa) / (b - a) / 1e9:.6f}\n")
    for k in ("deck_wall_s", "sim_span_ns", "s_per_sim_ns"):
        figs[k] = cur[k]
    figs["sim_wall_s"] = round(time.time() - t0, 1)
    return figs, 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--blocks", default="", help="block=behav,... for bench-only models")
    ap.add_argument("--n", type=int, default=20, help="ratio N (10..20)")
    ap.add_argument("--cycles", type=int, default=58, help="reference cycles after the `run` write")
    ap.add_argument("--steps", type=float, default=50.0, help="time steps a DCO cycle (>= 50)")
    ap.add_argument("--kp", type=float, default=None, help="Kp, fine LSB per TDC LSB")
    ap.add_argument("--ki", type=float, default=None, help="Ki, fine LSB per TDC LSB per cycle")
    # The first divided edge's distance before its reference edge; the step that gives it is
    # made by the deck from its own edge (START_EARLY_PS above has the reasons for 350 ps).
    ap.add_argument("--start-ps", type=float, default=START_EARLY_PS,
                    help="the first divided edge this far (ps) before its reference edge")
    ap.add_argument("--compare", action="store_true", help="compare mode (see above)")
    ap.add_argument("--state", help="compare mode: the state file")
    ap.add_argument("--after-cycles", type=int, default=40,
                    help="compare mode: reference cycles simulated after the RATIO write")
    ap.add_argument("--floor-in-deck", action="store_true",
                    help="the floor from the open-loop copy inside the loop deck (flr = 1), not its own deck")
    ap.add_argument("--setup-only", action="store_true",
                    help="write the run folder (measuring the preset codes) and stop before the loop deck")
    args = ap.parse_args()
    global SETUP_ONLY
    SETUP_ONLY = args.setup_only
    work = args.out or os.environ.get("SIGNOFF_DIR")
    if not work:
        fail("no run folder: give --out or run under signoff")
    os.makedirs(work, exist_ok=True)
    work = os.path.abspath(work)
    if args.steps < 50:
        fail("--steps under 50 a DCO cycle")
    if args.compare and not args.state:
        fail("--compare needs --state")
    if not 0 < args.start_ps < 2000:
        fail("--start-ps outside the reference's low half period (0..2000 ps)")
    t0 = time.time()
    try:
        ld.regmap_check()
        env = ld.Corner(work, ld.parse_blocks(args.blocks))
        env.write_paths()
        if args.compare:
            figs, rc = compare(args, env, work, t0)
        else:
            if not 10 <= args.n <= 20:
                fail(f"ratio N {args.n} is outside 10..20")
            figs, rc = loop_bench(args, env, work, t0)
    except ld.BenchError as e:
        fail(str(e))
    for k, v in figs.items():
        print(f"{k} = {v}")
    if rc:
        fail("the run failed")
    if args.compare and not figs.get("relock_seen"):
        print("loop bench: no lock after the ratio step within the run (relock_seen is 0)", file=sys.stderr)


if __name__ == "__main__":
    main()
