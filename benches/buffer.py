#!/usr/bin/env python3
"""Buffer bench (signoff command bench, one corner a run; rows duty_low and duty_high).

The DCO (spice/dco.sp) drives the output buffer OBUF (spice/obuf.sp) into 20 fF x cscale, at
2.5, 3.75 and 5.0 GHz. The deck is benches/buffer.sp; this script writes only what it includes
(buffer.inc: seed, corner, leaves, mm, codes, supplies, steps) and reads what it writes.
Supplies: vreg (the ring, the DCO's drivers, OBUF's first stage) from an ideal source held at the
header's vref in every run; vdd (OBUF's stages 2-4, the DCO's second stages, the logic level of
en and the code bits) at the corner's vdd, and also at the supply range's other ends, 0.665 and
0.735 V (design review M4: stage 2 restores vreg's level to vdd), those of them that differ from
the corner's (tt: both; ss: 0.735; ff: 0.665).

1. Codes, at the corner, nominal devices, in this run: the DCO deck benches/dco.sp
   (benches/dco_meas.py) with the same load as here (OBUF into 20 fF, 2 fF on ckd) finds the
   coarse band whose fine range holds each target and the fine code nearest it (trap, 50 steps
   a cycle, one period after 1.5 of start-up a point; the period interpolated between fine codes;
   a target above band 0's fine 32 is looked for in band 0's fine 0..32).
2. Mismatch: the 40 seeds of SEEDS (the same at every corner), each one ngspice run of
   benches/buffer.sp with mm = 1, so every device of the DCO and OBUF draws its delvtrand from
   sigvt1/sqrt(nfin); the three frequencies run in that one run on the same draw (one chip).
   Trap at a fixed step of 1/210 of the nominal period; a seed whose measured cycle came out
   with fewer than 200 steps (a sample more than 5 % fast) runs once more at its own period.
   A seed's run lasts RUN_PERIODS periods (one whole cycle after start-up), the nominal run
   NOM_RUN_PERIODS (three, whose spread shows the run has settled).
3. Duty at clk_out: rising and falling crossings of the run's vdd/2 (linear between steps); the
   ring node ph0's own duty at vref/2 (it swings 0..vreg); the edges
   before SETTLE_PERIODS periods are start-up and are left out; the duty of a seed is the
   summed high time over the summed period of every whole cycle after that, counted from the
   first edge of either polarity (at least MIN_CYCLES, NOM_MIN_CYCLES in the nominal run, each
   with exactly one opposite edge).
   Per frequency: mean and sigma (n - 1) over the seeds.
4. The other supplies, within about 1.25 times the seeds' simulated steps at tt (40 seeds at one
   frequency at each other supply would be 1.67 times, at all three 3 times): nominal devices (mm = 0) at the three frequencies at every
   supply in one run (the corner's included), and the first N_CHECK seeds also at 5.0 GHz at each
   other supply in the seed's own run (the same draw). At another supply s and frequency f:
     mean(s, f)  = mean over the 40 seeds at the corner's vdd + (nominal(s, f) - nominal(vdd, f))
     sigma(s, f) = sigma at the corner's vdd + sd_s
   sd_s: the sample sigma over the N_CHECK seeds of each seed's own duty shift (duty at s minus
   duty at the corner's vdd, 5.0 GHz). The sigma of a sum is at most the sum of the sigmas, so
   sigma(s, f) does not understate the spread at s as long as the shift's spread is no larger at
   2.5 and 3.75 GHz than at 5.0 GHz (the shortest period, where a fixed shift of an edge moves
   the duty most). The check seeds' mean shift is printed beside the nominal shift.
   These figures at another supply are derived from the measured figures; they are not a
   40-seed measurement there.
Figures (stdout, "name = number"):
  duty_lo_pct, duty_hi_pct            min over frequencies and supplies of mean - 3 sigma, max of
                                      mean + 3 sigma (the rows duty_low, duty_high)
  duty_lo_vNNNN_pct, duty_hi_vNNNN_pct   the same at one supply (vNNNN: vdd in mV, v0665 for
                                      0.665 V), the corner's own included
  duty_nom_2g5_vNNNN_pct (and _3g75_, _5g0_)   nominal duty at each supply and frequency
  duty_chk_shift_vNNNN_pct, duty_chk_sd_vNNNN_pct   (other supplies) mean and sample sigma of the
                                      check seeds' duty shift from the corner's vdd, 5.0 GHz
  duty_chk_seeds                      N_CHECK
  duty_mean_2g5_pct, duty_sigma_2g5_pct (and _3g75_, _5g0_)   per frequency, the corner's vdd
  ph0_duty_mean_2g5_pct (and _3g75_, _5g0_)   the ring node's own duty at vref/2 (diagnosis)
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
SETTLE_PERIODS = 1.05   # start-up left out: the ring starts from its stopped state (en low, ph0
                        # high), and clk_out's first rise, about 0.8-0.9 periods in, is not yet
                        # settled: run OB-3 (tt, the DCO whose fine cells take the inverted bit)
                        # read the cycle that starts there 0.3-0.6 % of duty low against the
                        # later ones, which agree within 0.01 % from the second fall (about 1.25
                        # periods in) on; the cut at 0.8 periods took that first rise in some
                        # seeds and not in others. 1.05 periods leaves it out with margin at the
                        # seeds' frequency spread (about 2 %)
# One whole cycle a seed (since the regulated DCO): its 70 control drivers make a transient cost
# about 2.7 times as much as before (18 s against about 6.7 s at 4.5 periods, tt, a loaded
# machine), and 40 seeds at three cycles would take about 36 minutes a corner. The nominal run
# runs three cycles after the cut and prints their spread, which shows the cut is late enough.
RUN_PERIODS = 2.7       # start-up, up to half a period to the first edge, then 1 whole cycle at
                        # up to 5 % slow: (1.05 + 0.5 + 1) x 1.05 = 2.68
MIN_CYCLES = 1
NOM_RUN_PERIODS = 4.7   # the nominal run: three whole cycles after the cut, their spread
                        # printed: (1.05 + 0.5 + 3) = 4.55
NOM_MIN_CYCLES = 3
CODE_MAX_STEP = 5e-12   # the code search's step cap: OBUF's 10 ps edges aborted ngspice at 8 ps
NGSPICE_TIMEOUT = 90    # seconds a transient of a seed's run; a hung run is an error
EXTRA_VDD = (0.665, 0.735)   # the supply range's ends (V), run beside the corner's vdd
N_CHECK = 8             # seeds run also at 5.0 GHz at every other supply (the first of SEEDS)
CHECK_TAG = "5g0"

# ph0 and ckd loads for the code search: what buffer.sp has
OBUF_LOAD = """* ph0 into the output buffer (stage 1 on vreg, later stages on vdd: sources of its own at vref
* and vdd), 20 fF x cscale on its output; 2 fF x cscale on ckd
Vrego vrego 0 {vref}
Vddo vddo 0 {vdd}
Xob ph0 clk_out vrego vddo 0 obuf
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
        if f0 < ft:
            # above band 0's fine 32 but perhaps within band 0's upper half (fine 0..32): at ss with
            # doubled wires 5.0 GHz lies there (run OB-4: 4.86 GHz at fine 32, 5.23 GHz at fine 0)
            if ft > f(0, 0):
                raise BenchError("%s: target %.3f GHz above the DCO's range (%.3f GHz at code 0, 0)"
                                 % (tag, ft / 1e9, f(0, 0) / 1e9))
            ta, tb = 1 / f(0, 0), 1 / f0
            k = int(round(32 * (1 / ft - ta) / (tb - ta)))
            codes[tag] = (0, k, 1 / (ta + k / 32 * (tb - ta)))
            continue
        if not (f63 < ft):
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


# ---------------------------------------------------------------- 2. one seed, its runs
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
        vec("pvdd", [r[4] for r in runs], "%.6g"),
        vec("pstep", [r[2] for r in runs], "%.5e"),
        vec("pstop", [r[3] for r in runs], "%.5e"),
        "let npt = %d" % len(runs),
        ".endc",
    ]) + "\n"


def cross(t, x, level, rising):
    b = x > level
    i = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def duty_of(t, v, level, t_settle, per_nom, what, min_cycles=MIN_CYCLES):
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
    if len(a_edges) < min_cycles + 1:
        raise BenchError("%s: %d whole cycles after start-up, %d needed" % (what, len(a_edges) - 1, min_cycles))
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


def vtag(v):
    """Name of a supply in the figures: v0665 for 0.665 V."""
    return "v%04d" % round(v * 1000)


def run_seed(workdir, seed, header, netlist, codes, vref, spec, mm=1, fast=None,
             periods=RUN_PERIODS, min_cycles=MIN_CYCLES):
    """One seed's runs: spec is a list of (key, tag, vdd) (key names the result, tag the
    frequency). fast: {key: f_measured / f_nominal} from a first run of this seed whose cycle
    came out with fewer than MIN_STEPS steps; the rerun's step and length follow the measured
    frequency."""
    runs = []
    for key, tag, vl in spec:
        c, k, f = codes[tag]
        f = f * max(1.0, (fast or {}).get(key, 1.0))
        runs.append((c, k, 1 / f / STEPS_PER_CYCLE, periods / f, vl))
    with open(os.path.join(workdir, "buffer.inc"), "w") as fh:
        fh.write(inc_text(seed, header, netlist, mm, runs))
    for i in range(len(runs)):
        p = os.path.join(workdir, "buf%d" % i)
        if os.path.exists(p):
            os.remove(p)
    try:
        p = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT * len(runs))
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
    for i, (key, tag, vl) in enumerate(spec):
        if i not in ends or ends[i] < runs[i][3] * 0.999:
            raise BenchError("seed %d, %s: the transient ended early (seed%d.log)" % (seed, key, seed))
        path = os.path.join(workdir, "buf%d" % i)
        if not os.path.exists(path):
            raise BenchError("seed %d, %s: no waveform written" % (seed, key))
        d = np.loadtxt(path)
        if d.ndim != 2 or d.shape[1] < 3:
            raise BenchError("seed %d, %s: waveform file unreadable" % (seed, key))
        os.replace(path, os.path.join(workdir, "s%d_%s.txt" % (seed, key)))
        f_nom = codes[tag][2]
        t0 = SETTLE_PERIODS / f_nom
        what = "seed %d, %s" % (seed, key)
        dut, spread, f_meas = duty_of(d[:, 0], d[:, 1], vl / 2, t0, 1 / f_nom, what + " clk_out",
                                      min_cycles)
        dph, _, _ = duty_of(d[:, 0], d[:, 2], vref / 2, t0, 1 / f_nom, what + " ph0", min_cycles)
        res[key] = (dut, dph, spread, f_meas, (1 / f_meas) / runs[i][2])
    short = ["%s %.1f" % (k, res[k][4]) for k, _, _ in spec if res[k][4] < MIN_STEPS]
    if short:
        e = FewSteps("seed %d: fewer than %d steps a cycle (%s)" % (seed, MIN_STEPS, ", ".join(short)))
        e.fast = {k: res[k][3] / codes[t][2] for k, t, _ in spec}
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
    vref = dm.header_value(header, "vref")
    others = [v for v in EXTRA_VDD if abs(v - vdd) > 1e-6]
    supplies = [vdd] + others
    t_start = time.time()
    codes = find_codes(os.path.join(wd, "codes"), header, netlist)
    for tag, _ in TARGETS:
        c, k, f = codes[tag]
        log("%s: coarse %d fine %d, %.4f GHz nominal" % (tag, c, k, f / 1e9))
    log("codes found in %.0f s" % (time.time() - t_start))
    sd = os.path.join(wd, "seeds")
    dm.write_spiceinit(sd)
    cpu0 = os.times().children_user + os.times().children_system
    log("code search took %.0f s of ngspice time" % cpu0)

    def key(tag, v):
        return tag if v == vdd else "%s_%s" % (tag, vtag(v))

    # nominal devices at every supply and frequency, one run
    nd = os.path.join(wd, "nominal")
    dm.write_spiceinit(nd)
    spec = [(key(t, v), t, v) for v in supplies for t, _ in TARGETS]
    try:
        nom = run_seed(nd, 1, header, netlist, codes, vref, spec, mm=0, periods=NOM_RUN_PERIODS,
                       min_cycles=NOM_MIN_CYCLES)
    except FewSteps as e:
        raise BenchError("nominal run: %s" % e)
    for v in supplies:
        log("nominal, vdd %.3f V: duty %s %%, ph0 %s %%" % (
            v, " / ".join("%.3f" % nom[key(t, v)][0] for t, _ in TARGETS),
            " / ".join("%.3f" % nom[key(t, v)][1] for t, _ in TARGETS)))
    log("nominal run: largest duty spread between its three cycles %.4f %%"
        % max(x[2] for x in nom.values()))

    duty = {t: [] for t, _ in TARGETS}
    ph0 = {t: [] for t, _ in TARGETS}
    fr = {t: [] for t, _ in TARGETS}
    chk = {v: [] for v in others}   # each check seed's duty shift from the corner's vdd, 5.0 GHz
    for n, seed in enumerate(SEEDS):
        t1 = time.time()
        spec = [(t, t, vdd) for t, _ in TARGETS]
        if n < N_CHECK:
            spec += [(key(CHECK_TAG, v), CHECK_TAG, v) for v in others]
        try:
            r = run_seed(sd, seed, header, netlist, codes, vref, spec)
        except FewSteps as e:   # a fast sample: once again at its own period
            log("%s; again at the measured frequency" % e)
            r = run_seed(sd, seed, header, netlist, codes, vref, spec,
                         fast={k: v * 1.01 for k, v in e.fast.items()})
        for tag, _ in TARGETS:
            duty[tag].append(r[tag][0])
            ph0[tag].append(r[tag][1])
            fr[tag].append(r[tag][3])
        for v in others:
            if key(CHECK_TAG, v) in r:
                chk[v].append(r[key(CHECK_TAG, v)][0] - r[CHECK_TAG][0])
        extra = "".join("; %.3f V at 5.0 GHz %.3f %%" % (v, r[key(CHECK_TAG, v)][0])
                        for v in others if key(CHECK_TAG, v) in r)
        log("seed %d (%d of %d): duty %s %%%s, %.1f s" % (
            seed, n + 1, len(SEEDS), " / ".join("%.3f" % r[t][0] for t, _ in TARGETS), extra,
            time.time() - t1))
    # one cycle a seed: no spread within a seed's run (the nominal run's is printed above)
    figs = []
    mean, sig = {}, {}
    for tag, _ in TARGETS:
        d = np.array(duty[tag])
        mean[tag], sig[tag] = float(d.mean()), float(d.std(ddof=1))
        figs += [("duty_mean_%s_pct" % tag, mean[tag]), ("duty_sigma_%s_pct" % tag, sig[tag])]
    # per supply: the corner's measured; the others derived (docstring, step 4)
    per = []
    lo, hi = math.inf, -math.inf
    for v in supplies:
        sd_v, sh_v = 0.0, None
        if v != vdd:
            if len(chk[v]) != N_CHECK:
                raise BenchError("%d check seeds at %.3f V, %d expected" % (len(chk[v]), v, N_CHECK))
            sd_v = float(np.std(chk[v], ddof=1))
            sh_v = float(np.mean(chk[v]))
        lo_v, hi_v = math.inf, -math.inf
        for tag, _ in TARGETS:
            m = mean[tag] + nom[key(tag, v)][0] - nom[key(tag, vdd)][0]
            s_ = sig[tag] + sd_v
            lo_v, hi_v = min(lo_v, m - 3 * s_), max(hi_v, m + 3 * s_)
        lo, hi = min(lo, lo_v), max(hi, hi_v)
        per += [("duty_lo_%s_pct" % vtag(v), lo_v), ("duty_hi_%s_pct" % vtag(v), hi_v)]
        for tag, _ in TARGETS:
            per.append(("duty_nom_%s_%s_pct" % (tag, vtag(v)), nom[key(tag, v)][0]))
        if v != vdd:
            per += [("duty_chk_shift_%s_pct" % vtag(v), sh_v), ("duty_chk_sd_%s_pct" % vtag(v), sd_v)]
            log("vdd %.3f V: check seeds' duty shift at 5.0 GHz %.4f %% mean, %.4f %% sigma; nominal "
                "shift %.4f %%" % (v, sh_v, sd_v, nom[key(CHECK_TAG, v)][0] - nom[key(CHECK_TAG, vdd)][0]))
    for tag, _ in TARGETS:
        figs.append(("ph0_duty_mean_%s_pct" % tag, float(np.mean(ph0[tag]))))
    for tag, _ in TARGETS:
        figs.append(("f_nom_%s_ghz" % tag, codes[tag][2] / 1e9))
    for tag, _ in TARGETS:
        figs.append(("f_mean_%s_ghz" % tag, float(np.mean(fr[tag])) / 1e9))
        figs.append(("f_sigma_%s_pct" % tag, 100 * float(np.std(fr[tag], ddof=1) / np.mean(fr[tag]))))
    figs = ([("duty_lo_pct", lo), ("duty_hi_pct", hi)] + figs + per
            + [("duty_seeds", len(SEEDS)), ("duty_chk_seeds", N_CHECK if others else 0)])
    bad = [n for n, v in figs if not math.isfinite(v)]
    if bad:
        raise BenchError("not measured: %s" % ", ".join(bad))
    for name, v in figs:
        print("%s = %.6g" % (name, v))
    cpu = os.times().children_user + os.times().children_system
    log("wall time %.0f s, ngspice time %.0f s (one core: %.0f s for the nominal run and the seeds)" % (
        time.time() - t_start, cpu, cpu - cpu0))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dm.DcoMeasError, OSError, ValueError) as e:
        log("failed: %s" % e)
        sys.exit(1)
