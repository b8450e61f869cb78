#!/usr/bin/env python3
"""Bench of the divider DIV (spice/div.sp), a signoff command bench at one corner.

An ideal clock (PULSE, rail to rail, 10 ps edges) drives ck; hold starts high and falls a
quarter period after a ck rising edge (as it does from the retimed reference). For every
N = 10..20 (P = N div 2, S = N mod 2) at 5 GHz and at 6 GHz the bench counts ck rising
edges: the first after hold falls is edge 1; div's rising edges must be launched by edges
N+1 and 2N+1 (latency N+1, then N; at 5 GHz and N = 20 also 3N+1), with no other div
rising edge after start-up, div low during hold, each high and low phase at least 2 ck
periods. At 5 GHz and N = 20 it also reads the supply power
over two whole divided periods, the delay from ck rising to div rising (both at vdd/2)
and the charge that ck's rising edge draws (as a capacitance).

Figures (stdout, "name = number"):
  div_ok                  1 when every check passes (power <= 500 uW included)
  div_fail_count          failed checks
  div_latency_cycles_nNN  ck rising edge (1 = first after hold falls) that launches the
                          first div rising edge, 5 GHz, each N (by design N+1)
  div_latency_cycles_n20  the same for N = 20
  div_power_uw            supply power at 5 GHz, N = 20
  div_delay_ps            ck rising to div rising, 5 GHz, N = 20
  div_ck_cap_ff           ck's rising-edge charge / vdd, 5 GHz, N = 20

With --fmax it instead finds the highest ck frequency at which N = 10, 19 and 20 all
divide right (1 GHz steps from 6 GHz up to 20 GHz, the search's ceiling, then halved twice:
0.25 GHz resolution) and checks
N = 20 at 2.0 GHz: figures div_fmax_ghz, div_ok_2g. With --low only the 2.0 GHz check.
With --mm: mismatch samples (mm = 1, seeds 1..DIV_MM_SEEDS, default 5), N = 19 and 20 at
6 GHz: div_mm_fail_count, div_mm_seeds, div_mm_delay_sigma_ps (ck to div, N = 20).

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (signoff sets them). The deck is
the plain benches/div.sp (it includes the level spice/div.sp); this script writes only what it
includes, div_run.inc (corner, leaves, ratio, clock period, hold, run length), and reads the
waveform it writes. Exits non-zero if a simulation fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngrun import run_deck  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "div.sp")   # the plain deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
RUNDIR = os.environ.get("SIGNOFF_DIR")
VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
POWER_MAX_UW = 500.0
MM_SEEDS = int(os.environ.get("DIV_MM_SEEDS", "5"))


def log(msg):
    # progress goes to stderr: stdout carries only figures
    print(msg, file=sys.stderr, flush=True)


def fail(msg):
    # no '=' on stderr: signoff reads any x = y line as a figure
    log("div.py: " + msg.replace("=", " "))
    sys.exit(2)


def run_inc(n, f_hz, periods, tmax, mm=0, seed=None):
    """div_run.inc, what the plain deck benches/div.sp includes: the corner, the leaves and the
    run's parameters (ratio, clock period, hold's fall, run length, step)."""
    per = 1.0 / f_hz
    p, s = n // 2, n % 2
    bits = [(p >> i) & 1 for i in range(4)]
    t_hold = 0.4e-9 + 3.25 * per          # a quarter period after ck's fourth rising edge
    t_stop = t_hold + (periods * n + 2.3) * per
    lines = [
        f"* div_run.inc for benches/div.sp, written by benches/div.py: N {n}, ck {f_hz/1e9:.3f} GHz, mm {mm}",
        # ngspice keeps the FIRST .option seed of a deck: a sample's seed goes first
        f".option seed={seed}" if seed is not None else "* seed: the header's",
        f'.include "{os.path.abspath(HEADER)}"',
        f'.include "{os.path.abspath(NETLIST)}"',
        f".param mm={mm}",
        f".param per={per:.6e}",
        ".param " + " ".join(f"p{i}={b}" for i, b in enumerate(bits)) + f" s={s}",
        f".param thold={t_hold:.6e} tstop={t_stop:.6e} tmax={tmax:.4e}",
    ]
    return "\n".join(lines) + "\n", t_hold, per


def run(n, f_hz, periods, mm=0, seed=None):
    name = f"div_n{n}_f{f_hz/1e9:.3f}".replace(".", "p") + (f"_mm_s{seed}" if mm else "")
    # 50 steps a ck period, at most 4 ps (at 2 GHz a 10 ps step met "timestep too small");
    # one retry at half the step if the transient still stops
    tmax = min(1.0 / f_hz / 50.0, 4e-12)
    wave = os.path.join(RUNDIR, "div_wave.txt")
    for attempt in range(2):
        text, t_hold, per = run_inc(n, f_hz, periods, tmax, mm, seed)
        with open(os.path.join(RUNDIR, "div_run.inc"), "w") as fh:
            fh.write(text)
        if os.path.exists(wave):
            os.remove(wave)
        rc, bad = run_deck(RUNDIR, DECK, name)
        if rc == 0 and not bad:
            break
        if attempt == 0 and any("timestep too small" in l.lower() for l in bad):
            log(f"{name}: timestep too small at a {tmax*1e12:.2f} ps step, retrying at half")
            tmax /= 2
            continue
        fail(f"ngspice failed on {name}: exit {rc} {bad[:3]}")
    try:
        os.replace(wave, os.path.join(RUNDIR, name + ".txt"))
        d = np.loadtxt(os.path.join(RUNDIR, name + ".txt"))
    except Exception as e:  # noqa: BLE001
        fail(f"no data from {name}: {e}")
    # a run that stopped early would leave a short file
    if d.ndim != 2 or d[-1, 0] < t_hold + (periods * n + 2) * per:
        fail(f"{name}: simulation ended early")
    return d, t_hold, per


def crossings(t, x, level, rising):
    b = x > level
    idx = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[idx] + (level - x[idx]) / (x[idx + 1] - x[idx]) * (t[idx + 1] - t[idx])


def check(n, f_hz, want_power=False, periods=3, mm=0, seed=None):
    """Runs N at f_hz for the latency and (periods - 1) divided periods.
    Returns (ok, latency_edge, extras)."""
    d, t_hold, per = run(n, f_hz, periods, mm, seed)
    t, ck, dv, idd, ick = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    half = VDD / 2
    ckr = crossings(t, ck, half, True)
    dr = crossings(t, dv, half, True)
    df = crossings(t, dv, half, False)
    ckr_after = ckr[ckr > t_hold]
    t_on = 0.4e-9 + 2 * per                       # after start-up: supply and first edges
    before = dr[(dr > t_on) & (dr < t_hold)]
    dr = dr[dr > t_hold]
    df = df[df > t_on]
    msgs = []
    # launching ck edge of each div rising edge: the last ck rise before it
    launch = []
    for r in dr:
        k = np.searchsorted(ckr_after, r) - 1
        launch.append(k + 1 if k >= 0 else 0)       # 1 = first edge after hold falls
    want = [k * n + 1 for k in range(1, periods + 1)]
    if launch != want:
        msgs.append(f"launch edges {launch}, want {want}")
    if len(before):
        msgs.append("div rose during hold")
    # every high and low phase >= 2 ck periods
    for r in dr:
        nxt = df[df > r]
        if len(nxt) and nxt[0] - r < 1.9 * per:
            msgs.append(f"high phase {(nxt[0]-r)/per:.2f} periods")
    for fl in df:
        nxt = dr[dr > fl]
        if len(nxt) and nxt[0] - fl < 1.9 * per:
            msgs.append(f"low phase {(nxt[0]-fl)/per:.2f} periods")
    lat = launch[0] if launch else -1
    extras = {}
    if len(dr):
        k = np.searchsorted(ckr, dr[0]) - 1
        extras["delay_ps"] = (dr[0] - ckr[k]) * 1e12
    if want_power and len(launch) == 3 and periods == 3 and not msgs:
        # two whole divided periods, ck edge to ck edge
        t0, t1 = ckr_after[n], ckr_after[3 * n]
        m = (t >= t0) & (t <= t1)
        q = np.trapezoid(-idd[m], t[m]) if hasattr(np, "trapezoid") else np.trapz(-idd[m], t[m])
        extras["power_uw"] = VDD * q / (t1 - t0) * 1e6
        # charge that the ck source delivers during one rising edge (N = 20 steady state)
        cks = ckr_after[n + 5] - 0.5 * 10e-12 - 20e-12
        m = (t >= cks) & (t <= cks + per / 2)
        qck = np.trapezoid(-ick[m], t[m]) if hasattr(np, "trapezoid") else np.trapz(-ick[m], t[m])
        extras["ck_cap_ff"] = qck / VDD * 1e15
    ok = not msgs
    # no "name = value" on any stream: signoff reads such lines as figures
    log(f"N {n:2d} at {f_hz/1e9:.3f} GHz: {'pass' if ok else 'FAIL'}, latency {lat} "
        + ", ".join(f"{k} {v:.2f}" for k, v in extras.items()) + ("; " + "; ".join(msgs) if msgs else ""))
    return ok, lat, extras


def write_spiceinit():
    with open(os.path.join(RUNDIR, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
        fh.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")


def main_bench():
    fails = 0
    lat = {}
    power = delay = ckcap = None
    for f_hz in (5.0e9, 6.0e9):
        for n in range(10, 21):
            # the latency and one divided period; at 5 GHz and N = 20 two, for the power
            pw = f_hz == 5.0e9 and n == 20
            ok, l, ex = check(n, f_hz, want_power=pw, periods=3 if pw else 2)
            fails += 0 if ok else 1
            if f_hz == 5.0e9:
                lat[n] = l
                if n == 20:
                    power = ex.get("power_uw")
                    delay = ex.get("delay_ps")
                    ckcap = ex.get("ck_cap_ff")
    if power is None or delay is None:
        fails += 1
    elif power > POWER_MAX_UW:
        fails += 1
    for n in range(10, 21):
        print(f"div_latency_cycles_n{n} = {lat[n]}")
    if power is not None:
        print(f"div_power_uw = {power:.2f}")
        print(f"div_delay_ps = {delay:.2f}")
        print(f"div_ck_cap_ff = {ckcap:.3f}")
    print(f"div_fail_count = {fails}")
    print(f"div_ok = {1 if fails == 0 else 0}")


def main_fmax():
    def good(f):
        return all(check(n, f, periods=2)[0] for n in (10, 19, 20))
    f, step, best = 6.0e9, 1.0e9, None
    if not good(f):
        # below 6 GHz: walk down
        while f > 2.0e9 and not good(f):
            f -= step
        best = f if f > 2.0e9 else 0.0
    else:
        best = f
        while f < 20e9:
            f += step
            if good(f):
                best = f
            else:
                break
        # halve twice between best and the first failure
        hi = f
        for _ in range(2):
            mid = 0.5 * (best + hi)
            if good(mid):
                best = mid
            else:
                hi = mid
    print(f"div_fmax_ghz = {best/1e9:.2f}")
    main_low()


def main_mm():
    fails, delays = 0, []
    for seed in range(1, MM_SEEDS + 1):
        for n in (19, 20):
            ok, _, ex = check(n, 6.0e9, periods=2, mm=1, seed=seed)
            fails += 0 if ok else 1
            if n == 20 and "delay_ps" in ex:
                delays.append(ex["delay_ps"])
    print(f"div_mm_seeds = {MM_SEEDS}")
    print(f"div_mm_fail_count = {fails}")
    if len(delays) > 1:
        print(f"div_mm_delay_sigma_ps = {np.std(delays, ddof=1):.3f}")


def main_low():
    ok2 = 1 if check(20, 2.0e9, periods=2)[0] else 0
    print(f"div_ok_2g = {ok2}")


if __name__ == "__main__":
    if not (HEADER and NETLIST and RUNDIR):
        fail("run through signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are needed")
    write_spiceinit()
    if "--fmax" in sys.argv:
        main_fmax()
    elif "--low" in sys.argv:
        main_low()
    elif "--mm" in sys.argv:
        main_mm()
    else:
        main_bench()
