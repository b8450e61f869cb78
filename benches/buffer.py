#!/usr/bin/env python3
"""Buffer bench (signoff command bench, one corner a run; rows duty_low and duty_high).

The DCO (spice/dco.sp) drives the output buffer OBUF (spice/obuf.sp) into 20 fF x cscale, at
2.5, 3.75 and 5.0 GHz. The deck is benches/buffer.sp; this script writes only what it includes
(buffer.inc: seed, corner, leaves, mm, codes, steps) and reads what it writes.

1. Codes, at the corner, nominal devices, in this run: the DCO deck benches/dco.sp
   (benches/dco_meas.py) with the same load as here (OBUF into 20 fF, 2 fF on ckd) finds the
   coarse band whose fine range holds each target and the fine code nearest it (trap, 50 steps
   a cycle, mean of 3 periods a point; the period interpolated between fine codes).
2. Mismatch: the 40 seeds of SEEDS (the same at every corner), each one ngspice run of
   benches/buffer.sp with mm = 1, so every device of the DCO and OBUF draws its delvtrand from
   sigvt1/sqrt(nfin); the three frequencies run in that one run on the same draw (one chip).
   Trap at a fixed step of 1/210 of the nominal period; a seed whose measured cycle came out
   with fewer than 200 steps (a sample more than 5 % fast) runs once more at its own period.
   The run lasts RUN_PERIODS periods.
3. Duty at clk_out: rising and falling crossings of vdd/2 (linear between steps); the edges
   before SETTLE_PERIODS periods are start-up and are left out; the duty of a seed is the
   summed high time over the summed period of every whole cycle after that, counted from the
   first edge of either polarity (at least MIN_CYCLES, each with exactly one opposite edge).
   Per frequency: mean and sigma (n - 1) over the seeds.

Figures (stdout, "name = number"):
  duty_lo_pct, duty_hi_pct            min over frequencies of mean - 3 sigma, max of mean + 3 sigma
  duty_mean_2g5_pct, duty_sigma_2g5_pct (and _3g75_, _5g0_)   per frequency
  ph0_duty_mean_2g5_pct (and _3g75_, _5g0_)   the ring node's own duty at vdd/2 (diagnosis)
  f_nom_2g5_ghz (and _3g75_, _5g0_)   the nominal frequency at the codes found (interpolated)
  f_mean_2g5_ghz, f_sigma_2g5_pct (and _3g75_, _5g0_)   the frequency over the seeds (at
                                      clk_out): mean, and sigma as a share of the mean
  duty_seeds                          number of seeds
Progress goes to stderr without '='. Any failed run, missing file or failed measure exits
non-zero; nothing is skipped.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_meas as dm  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "buffer.sp")

# The 40 mismatch seeds, the same at every corner (the first 40 primes above 1000, so no seed
# repeats another bench's 1, 2, 3 ...).
SEEDS = [1009, 1013, 1019, 1021, 1031, 1033, 1039, 1049, 1051, 1061,
         1063, 1069, 1087, 1091, 1093, 1097, 1103, 1109, 1117, 1123,
         1129, 1151, 1153, 1163, 1171, 1181, 1187, 1193, 1201, 1213,
         1217, 1223, 1229, 1231, 1237, 1249, 1259, 1277, 1279, 1283]
TARGETS = [("2g5", 2.5e9), ("3g75", 3.75e9), ("5g0", 5.0e9)]
STEPS_PER_CYCLE = 210   # trap, fixed step of 1/210 of the nominal period: >= 200 steps a cycle
                        # for the duty edges in a sample up to 5 % faster (checked; mismatch moves
                        # the frequency by up to about 4 %)
MIN_STEPS = 200
SETTLE_PERIODS = 0.8    # start-up left out: the ring starts from its stopped state; at tt and
                        # 2.5 GHz an output cycle that starts 0.7 periods in is 0.08 % of duty
                        # off the later ones (which agree within 0.01 %), so three cycles from
                        # 0.8 periods are within about 0.03 % (the run prints the spread)
RUN_PERIODS = 4.5       # start-up, up to half a period to the first edge, then 3 whole cycles
                        # at up to 5 % slow
MIN_CYCLES = 3
CODE_MAX_STEP = 5e-12   # the code search's step cap: OBUF's 10 ps edges aborted ngspice at 8 ps
NGSPICE_TIMEOUT = 120   # seconds a seed (three transients); a hung run is an error

# ph0 and ckd loads for the code search: what buffer.sp has
OBUF_LOAD = """* ph0 into the output buffer, 20 fF x cscale on its output; 2 fF x cscale on ckd
Xob ph0 clk_out vdd 0 obuf
Cl clk_out 0 {20f*cscale}
Cckd ckd 0 {2f*cscale}
"""


class BenchError(RuntimeError):
    pass


def log(msg):
    print("buffer bench: " + msg.replace("=", " "), file=sys.stderr, flush=True)


# ---------------------------------------------------------------- 1. codes at the corner
def find_codes(workdir, header, netlist):
    """Coarse band and fine code nearest each target, nominal devices. Returns
    {tag: (coarse, fine, f_hz)}, f_hz the frequency interpolated at that code."""
    levels = [os.path.join(HERE, "..", "spice", "dco.sp")]
    known = {}

    def f(c, k, t_guess=150e-12):
        if (c, k) not in known:
            known.update(dm.measure([(c, k)], workdir, header, netlist, levels, load=OBUF_LOAD,
                                    known=dict(known) or None, t_guess=t_guess,
                                    max_step=CODE_MAX_STEP))
        return known[(c, k)]

    # f falls as the code rises (design review R1), and the period is nearly linear in the
    # coarse code: a secant search at fine 32 for the band c with f(c+1, 32) < target <= f(c, 32)
    f0 = f(0, 32)
    f63 = f(63, 32, t_guess=6.0 / f0)   # code 63 runs about 6 times slower (docs/dco.md)
    codes = {}
    for tag, ft in TARGETS:
        if not (f63 < ft <= f0):
            raise BenchError("%s: target %.3f GHz outside the DCO's range at fine 32 (%.3f..%.3f GHz)"
                             % (tag, ft / 1e9, f63 / 1e9, f0 / 1e9))
        lo, hi = 0, 63
        for _ in range(12):
            lo = max(c for (c, k) in known if k == 32 and known[(c, k)] >= ft)
            hi = min(c for (c, k) in known if k == 32 and known[(c, k)] < ft)
            if hi - lo <= 1:
                break
            tl, th = 1 / known[(lo, 32)], 1 / known[(hi, 32)]
            mid = lo + (1 / ft - tl) / (th - tl) * (hi - lo)
            mid = min(hi - 1, max(lo + 1, int(round(mid))))
            f(mid, 32)
        else:
            raise BenchError("%s: the band search did not settle" % tag)
        # the target lies between fine 32 of band lo and fine 32 of band lo + 1; the fine range
        # spans about 1.8 coarse units, so it is in the lower half of band lo unless it is below
        # f(lo, 63): then in the upper half of band lo + 1. The period is nearly linear in fine.
        if ft >= f(lo, 63):
            c, ka, kb = lo, 32, 63
        else:
            c, ka, kb = lo + 1, 0, 32
            if ft > f(c, 0):
                raise BenchError("%s: %.3f GHz falls between bands %d and %d" % (tag, ft / 1e9, lo, c))
        ta, tb = 1 / f(c, ka), 1 / f(c, kb)
        x = (1 / ft - ta) / (tb - ta)
        k = int(round(ka + x * (kb - ka)))
        codes[tag] = (c, k, 1 / (ta + (k - ka) / (kb - ka) * (tb - ta)))
    log("code search: %d DCO points" % len(known))
    return codes


# ---------------------------------------------------------------- 2. one seed, three frequencies
_ERR = re.compile(r"(?i)(^|\W)(error|fatal|aborted|timestep too small|singular matrix|"
                  r"doanalyses|no such|can't find|unknown model|undefined|failed)")


def inc_text(seed, header, netlist, mm, runs):
    def vec(name, vals, fmt):
        return "compose %s values %s" % (name, " ".join(fmt % v for v in vals))
    return "\n".join([
        "* buffer.inc for benches/buffer.sp, written by benches/buffer.py: seed %d" % seed,
        # ngspice keeps the first .option seed of a deck: ours goes before the header's seed=1
        ".option seed=%d" % seed,
        '.include "%s"' % header,
        '.include "%s"' % netlist,
        ".param mm=%d" % mm,
        ".control",
        vec("pc", [r[0] for r in runs], "%d"),
        vec("pf", [r[1] for r in runs], "%d"),
        vec("pstep", [r[2] for r in runs], "%.5e"),
        vec("pstop", [r[3] for r in runs], "%.5e"),
        "let npt = %d" % len(runs),
        ".endc",
    ]) + "\n"


def cross(t, x, level, rising):
    b = x > level
    i = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def duty_of(t, v, level, t_settle, per_nom, what):
    """Duty over the whole cycles after t_settle, counted from the first edge of either
    polarity: summed high time over summed period. Also the spread of the per-cycle duties (a
    settled run repeats itself) and the frequency."""
    r = cross(t, v, level, True)
    f = cross(t, v, level, False)
    r, f = r[r >= t_settle], f[f >= t_settle]
    if len(r) == 0 or len(f) == 0:
        raise BenchError("%s: no edges after start-up (a stopped ring)" % what)
    start_rise = r[0] < f[0]
    a_edges, b_edges = (r, f) if start_rise else (f, r)
    if len(a_edges) < MIN_CYCLES + 1:
        raise BenchError("%s: %d whole cycles after start-up, %d needed" % (what, len(a_edges) - 1, MIN_CYCLES))
    hi, per, each = 0.0, 0.0, []
    for a, b in zip(a_edges[:-1], a_edges[1:]):
        x = b_edges[(b_edges > a) & (b_edges < b)]
        if len(x) != 1:
            raise BenchError("%s: %d opposite edges in one cycle (a glitch)" % (what, len(x)))
        h = (x[0] - a) if start_rise else (b - x[0])
        hi += h
        per += b - a
        each.append(h / (b - a))
    p = per / (len(a_edges) - 1)
    if abs(p / per_nom - 1) > 0.10:
        raise BenchError("%s: period %.2f ps against %.2f ps nominal" % (what, p * 1e12, per_nom * 1e12))
    return 100 * hi / per, 100 * (max(each) - min(each)), 1 / p


class FewSteps(BenchError):
    pass


def run_seed(workdir, seed, header, netlist, codes, vdd, mm=1, fast=None):
    """One seed at the three frequencies. fast: {tag: f_measured / f_nominal} from a first run
    of this seed whose cycle came out with fewer than MIN_STEPS steps; the rerun's step and
    length follow the measured frequency."""
    runs = []
    for tag, _ in TARGETS:
        c, k, f = codes[tag]
        f = f * max(1.0, (fast or {}).get(tag, 1.0))
        runs.append((c, k, 1 / f / STEPS_PER_CYCLE, RUN_PERIODS / f))
    with open(os.path.join(workdir, "buffer.inc"), "w") as fh:
        fh.write(inc_text(seed, header, netlist, mm, runs))
    for i in range(len(runs)):
        p = os.path.join(workdir, "buf%d" % i)
        if os.path.exists(p):
            os.remove(p)
    try:
        p = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError("seed %d: ngspice timed out" % seed)
    out = p.stdout + "\n" + p.stderr
    with open(os.path.join(workdir, "seed%d.log" % seed), "w") as fh:
        fh.write(out)
    if p.returncode != 0:
        raise BenchError("seed %d: ngspice exit %d (seed%d.log)" % (seed, p.returncode, seed))
    bad = [ln for ln in out.splitlines()
           if _ERR.search(ln) and not ln.lstrip().lower().startswith("warning")]
    if bad:
        raise BenchError("seed %d: %s (seed%d.log)" % (seed, bad[0].strip(), seed))
    ends = dict((int(float(a)), float(b)) for a, b in re.findall(r"(?m)^bufrun\s+(\S+)\s+(\S+)\s*$", out))
    res = {}
    for i, (tag, _) in enumerate(TARGETS):
        if i not in ends or ends[i] < runs[i][3] * 0.999:
            raise BenchError("seed %d, %s: the transient ended early (seed%d.log)" % (seed, tag, seed))
        path = os.path.join(workdir, "buf%d" % i)
        if not os.path.exists(path):
            raise BenchError("seed %d, %s: no waveform written" % (seed, tag))
        d = np.loadtxt(path)
        if d.ndim != 2 or d.shape[1] < 3:
            raise BenchError("seed %d, %s: waveform file unreadable" % (seed, tag))
        os.replace(path, os.path.join(workdir, "s%d_%s.txt" % (seed, tag)))
        f_nom = codes[tag][2]
        t0 = SETTLE_PERIODS / f_nom
        what = "seed %d, %s" % (seed, tag)
        dut, spread, f_meas = duty_of(d[:, 0], d[:, 1], vdd / 2, t0, 1 / f_nom, what + " clk_out")
        dph, _, _ = duty_of(d[:, 0], d[:, 2], vdd / 2, t0, 1 / f_nom, what + " ph0")
        res[tag] = (dut, dph, spread, f_meas, (1 / f_meas) / runs[i][2])
    short = ["%s %.1f" % (t, res[t][4]) for t, _ in TARGETS if res[t][4] < MIN_STEPS]
    if short:
        e = FewSteps("seed %d: fewer than %d steps a cycle (%s)" % (seed, MIN_STEPS, ", ".join(short)))
        e.fast = {t: res[t][3] / codes[t][2] for t, _ in TARGETS}
        raise e
    return res


def main():
    wd = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (wd and header and netlist):
        raise BenchError("run through signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    if not re.search(r"(?i)\bobuf\b", dm.text_of(netlist)):
        raise BenchError("the netlist does not hold the obuf leaf")
    vdd = dm.header_value(header, "vdd")
    t_start = time.time()
    codes = find_codes(os.path.join(wd, "codes"), header, netlist)
    for tag, _ in TARGETS:
        c, k, f = codes[tag]
        log("%s: coarse %d fine %d, %.4f GHz nominal" % (tag, c, k, f / 1e9))
    log("codes found in %.0f s" % (time.time() - t_start))
    sd = os.path.join(wd, "seeds")
    dm.write_spiceinit(sd)
    duty = {t: [] for t, _ in TARGETS}
    ph0 = {t: [] for t, _ in TARGETS}
    fr = {t: [] for t, _ in TARGETS}
    spread = 0.0
    cpu0 = os.times().children_user + os.times().children_system
    log("code search took %.0f s of ngspice time" % cpu0)
    for n, seed in enumerate(SEEDS):
        t1 = time.time()
        try:
            r = run_seed(sd, seed, header, netlist, codes, vdd)
        except FewSteps as e:   # a fast sample: once again at its own period
            log("%s; again at the measured frequency" % e)
            r = run_seed(sd, seed, header, netlist, codes, vdd, fast={t: v * 1.01 for t, v in e.fast.items()})
        for tag, _ in TARGETS:
            duty[tag].append(r[tag][0])
            ph0[tag].append(r[tag][1])
            fr[tag].append(r[tag][3])
            spread = max(spread, r[tag][2])
        log("seed %d (%d of %d): duty %s %%, %.1f s" % (
            seed, n + 1, len(SEEDS), " / ".join("%.3f" % r[t][0] for t, _ in TARGETS), time.time() - t1))
    log("largest cycle-to-cycle duty spread within a run: %.4f %%" % spread)
    figs = []
    lo, hi = math.inf, -math.inf
    for tag, _ in TARGETS:
        d = np.array(duty[tag])
        m, s = float(d.mean()), float(d.std(ddof=1))
        lo, hi = min(lo, m - 3 * s), max(hi, m + 3 * s)
        figs += [("duty_mean_%s_pct" % tag, m), ("duty_sigma_%s_pct" % tag, s)]
    for tag, _ in TARGETS:
        figs.append(("ph0_duty_mean_%s_pct" % tag, float(np.mean(ph0[tag]))))
    for tag, _ in TARGETS:
        figs.append(("f_nom_%s_ghz" % tag, codes[tag][2] / 1e9))
    for tag, _ in TARGETS:
        figs.append(("f_mean_%s_ghz" % tag, float(np.mean(fr[tag])) / 1e9))
        figs.append(("f_sigma_%s_pct" % tag, 100 * float(np.std(fr[tag], ddof=1) / np.mean(fr[tag]))))
    figs = [("duty_lo_pct", lo), ("duty_hi_pct", hi)] + figs + [("duty_seeds", len(SEEDS))]
    bad = [n for n, v in figs if not math.isfinite(v)]
    if bad:
        raise BenchError("not measured: %s" % ", ".join(bad))
    for name, v in figs:
        print("%s = %.6g" % (name, v))
    cpu = os.times().children_user + os.times().children_system
    log("wall time %.0f s, ngspice time %.0f s (one core: %.0f s for the seeds)" % (
        time.time() - t_start, cpu, cpu - cpu0))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dm.DcoMeasError, OSError, ValueError) as e:
        log("failed: %s" % e)
        sys.exit(1)
