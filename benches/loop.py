#!/usr/bin/env python3
"""Whole-loop bench of Lomvar: the analog top (spice/lomvar.sp) with the logic in ngspice d_cosim.

Plan, section 8 (bench `loop`): the whole transistor loop at N = 20 from preset codes, taken from a
DCO measurement in this same run, with a phase error that saturates the TDC; trap integration, at
least 50 steps a DCO cycle to lock and steps of at most 1 ps (200 a cycle at 5 GHz) over the last
reference cycle (signoff/pending: loop_jitter_window).

It prints, as `name = number` lines for signoff:
  locked       1 when the lock flag is set and, over the last 32 reference cycles, every TDC error is
               within 2 LSB and the mean output period is within 0.1 % of 200 ps (row `lock`)
  lock_ns      time from the loop's start (the `run` write) to the lock flag
  power_mw     analog supply power over the last 32 reference cycles (row `power`); the logic's
               power comes from its OpenROAD flow, later
  start_err_lsb, start_phase_ps   the first fresh TDC error and the first divided edge's phase
  e_max_abs_lsb, period_err_pct   the two conditions of `locked`, measured
  and the edge tool's figures (period, jitter) over the last reference cycle, prefixed `clk_`.

Used as a signoff command bench (cell = every leaf), it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. For work on one block it also runs stand-alone:
  python3 benches/loop.py --out build/loop --blocks dco=behav,tdc=behav,...
where `behav` picks the bench-only model in benches/behav/ for that block. Stand-alone, the header
and the leaf netlist are written here for the typical corner (from signoff/lomvar.limits.toml).
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loopdeck  # noqa: E402  (the deck writer, beside this file)

FREF = 250e6
TREF = 1.0 / FREF


def fail(msg):
    print(f"loop bench: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--blocks", default="", help="block=behav,... for bench-only models")
    ap.add_argument("--n", type=int, default=20, help="ratio N (10..20)")
    ap.add_argument("--cycles", type=int, default=60,
                    help="reference cycles simulated after the start of the loop")
    ap.add_argument("--jitter-cycles", type=int, default=1,
                    help="last reference cycles at <= 1 ps steps (200 steps a DCO cycle at 5 GHz)")
    ap.add_argument("--kp", type=float, default=None, help="Kp, fine LSB per TDC LSB")
    ap.add_argument("--ki", type=float, default=None, help="Ki, fine LSB per TDC LSB per cycle")
    # The divider starts on the ckr edge that takes the `run` write (about 35.4 ns) and its first
    # edge comes N + 1 DCO cycles later (about 39.6 ns at 5 GHz), 1.4 ns before the next reference
    # edge. Moving the reference 1.05 ns earlier from 39.5 ns on leaves that first divided edge
    # about 350 ps early (+-100 ps): the TDC starts saturated (e = -8), more than 1.5 spans out.
    ap.add_argument("--phase-ps", type=float, default=1050.0,
                    help="reference phase step (ps, earlier > 0) applied after the divider starts")
    ap.add_argument("--step-at-ns", type=float, default=39.5,
                    help="time of the reference phase step (ns); its edges from then on move")
    args = ap.parse_args()

    work = args.out or os.environ.get("SIGNOFF_DIR")
    if not work:
        fail("no run folder: give --out or run under signoff")
    os.makedirs(work, exist_ok=True)
    work = os.path.abspath(work)
    blocks = loopdeck.parse_blocks(args.blocks)
    if not 10 <= args.n <= 20:
        fail(f"ratio N = {args.n} is outside 10..20")

    env = loopdeck.Corner.from_env(ROOT, work)
    t0 = time.time()

    # 1. Preset codes from a DCO measurement in this run.
    preset = loopdeck.preset_codes(env, blocks, args.n * FREF, work)
    print(f"# preset: coarse {preset['coarse']} fine {preset['fine']} "
          f"(measured {preset['f_lo']/1e9:.4f}..{preset['f_hi']/1e9:.4f} GHz over the fine range, "
          f"K_fine {preset['kfine']/1e6:.2f} MHz/LSB)", file=sys.stderr)

    # 2. Loop gains for a 10 MHz bandwidth from the measured DCO gain (plan section 3).
    kp, ki = loopdeck.gains(preset["kfine"], args.n, env.tau_ps(blocks))
    if args.kp is not None:
        kp = args.kp
    if args.ki is not None:
        ki = args.ki

    # 3. The whole-loop deck.
    deck = loopdeck.LoopDeck(env, blocks, work, n=args.n, coarse=preset["coarse"],
                             fine=preset["fine"], kp=kp, ki=ki, cycles=args.cycles,
                             jitter_cycles=args.jitter_cycles, phase_ps=args.phase_ps,
                             fdco=preset["f_mid"], step_at=args.step_at_ns * 1e-9)
    res = deck.run()
    figs = loopdeck.judge(res, deck, ROOT)
    figs["sim_wall_s"] = round(time.time() - t0, 1)
    for k, v in figs.items():
        print(f"{k} = {v}")


if __name__ == "__main__":
    main()
