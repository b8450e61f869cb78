#!/usr/bin/env python3
"""Ring phase noise of the DCO (design review L7): ISF from charge kicks, noise sources from
.noise at the cycle's bias points, Hajimiri-Lee combination, and the ring-only jitter in the loop.

measure(work_dir, header, netlist, f_target_hz) -> dict   (benches/model.py calls it per corner)
As a signoff command bench (`ringnoise`) it measures at 5.0 GHz through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR and prints the figures as `name = number` lines.
Supplies: the ring (and everything of the DCO on vreg) runs from an ideal, noiseless source at the
header's vref, so the ring's edges and bias points are read against vreg (crossings at vref/2,
held nodes within the 0..vref rails); the DCO's vdd (its second stages, the logic level of en and
the code bits) is a source of its own. ring_power_uw sums the DCO's vreg and vdd supplies. The
regulator's own noise is not in these figures.

Steps (each an ngspice run in work_dir; every failure raises RingNoiseError):
1. Code nearest f_target: secant steps on the period over the coarse code at fine 32, then over
   the fine code in that band, each point a short run of benches/ring_isf.sp without kicks (trap,
   50 steps a cycle, finer after an abort; the mean of 3 periods after 2 cycles of start-up;
   ph0 loaded by the output buffer into 20 fF, ckd by 2 fF). code=(coarse, fine) skips it.
2. ISF (benches/ring_isf.sp): the ring at that code, trap at T/208 (finer after an abort; at
   least 200 steps a measured cycle), N_KICKS charge kicks dq into ph0, KICK_SPACING cycles
   apart, at phases spread over one cycle. A kick's phase shift is the change of the edges'
   offset from the unperturbed period grid (the mean over the six edge trains of the three
   nodes), read in one-cycle windows two and one cycles before the kick and one and two after;
   each side is carried to the kick's time along its own drift (the period drifts slowly after
   start-up, most likely as the nets behind open coarse switches settle).
   Gamma(x)/q_max = dphi/dq. One node only: the three stages are the same circuit with equal
   loads (ph1, ph2 carry dummies of ph0's buffers), so the other two ISFs are this one shifted
   by a third of a cycle, and their noise the same.
3. Sources (benches/ring_noise.sp): at N_BIAS phases of one unperturbed cycle the three node
   voltages from the transient are held by ideal sources; .noise (default solver) gives each
   device's white and flicker current noise into ph0 at 1 MHz, .ac at 1 GHz ph0's capacitance.
4. Hajimiri-Lee with the cyclostationary sources: g(x) = Gamma(x)/q_max,
   white FM:  L(df) = 3 * mean_x[g(x)^2 * S_w(x)] / (8 pi^2 df^2)   (S_w single-sided, A^2/Hz)
   flicker:   L_fl(df) = 3 * sum_dev (mean_x[g(x) * sqrt(K_dev(x))])^2 / (8 pi^2 df^3),
              S_fl = K/f, so the 1/f^3 corner is sum_dev(...)^2 / mean_x[g^2 S_w].
   q_max = C_ph0 * V_swing (mean small-signal capacitance over the bias points times the
   transient's swing); it only scales Gamma for the printout: L does not depend on it.
5. Ring-only jitter: L(df) = L_w(1 MHz) (1 MHz/df)^2 (1 + f_c/df), high-passed by a type-II
   loop of 10 MHz closed-loop -3 dB bandwidth and zeta = 1.2, integrated 10 kHz-100 MHz:
   sigma_t = sqrt(2 int L |H_hp|^2 df) / (2 pi f0).
"""
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

import dco_meas as dm  # noqa: E402  (beside this file)

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

START_CYCLES = 4          # start-up before the period is read
PERIOD_CYCLES = 4         # unperturbed cycles that give the period and the bias points
N_KICKS = 24              # 20..50 kicks over one cycle
KICK_SPACING = 3          # cycles from one kick to the next
SETTLE_READ = 2           # the shift is read this many cycles after the kick
KICK_WIDTH = 1.5e-12      # flat top of the kick pulse
KICK_EDGE = 0.5e-12       # its rise and fall: a trapezoid of charge A * (KICK_WIDTH + KICK_EDGE)
KICK_SHARE = 0.01         # dq as a share of one node's charge per cycle (I_avg T / 3)
N_BIAS = 16               # bias points over the cycle for the noise sources
F_NOISE = 1e6             # .noise frequency (white and flicker parts of each device)
F_CAP = 1e9               # .ac frequency for the node capacitance
LOOP_BW = 10e6            # closed-loop -3 dB bandwidth
ZETA = 1.2
JIT_F1, JIT_F2 = 10e3, 100e6
NGSPICE_TIMEOUT = 600
SEARCH_CYCLES = 3         # periods averaged for the frequency in the code search
SEARCH_SPC = (50, 64, 80, 100, 128)   # steps a cycle in the search, finer after an abort
ISF_SPC = (208, 232, 256)  # steps a cycle (expected period) of the ISF run, finer after an abort


_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class RingNoiseError(RuntimeError):
    pass


class RingNoiseAbort(RingNoiseError):
    """ngspice stopped a transient (timestep too small): a numerical failure a finer step may
    pass."""


def log(msg):
    """Progress on stderr, never with an equals sign (signoff reads x = y as a figure)."""
    sys.stderr.write("ringnoise: " + msg.replace("=", ":") + "\n")
    sys.stderr.flush()


# ---------------------------------------------------------------- run folder and includes
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def dm_spiceinit(d):
    """One core, BSIM-CMG through OSDI (house rules)."""
    os.makedirs(d, exist_ok=True)
    _write(os.path.join(d, ".spiceinit"),
           "set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n" % PDK)


_text = dm.text_of


def header_value(header, name):
    try:
        return dm.header_value(header, name)
    except dm.DcoMeasError as e:
        raise RingNoiseError(str(e)) from None


def _write(path, text):
    with open(path, "w") as f:
        f.write(text)


def level_with_ports(text):
    """spice/dco.sp with the internal ring nodes ph1, ph2 brought out as the last two ports."""
    lines = text.splitlines()
    i = next((k for k, ln in enumerate(lines) if re.match(r"(?i)^\.subckt\s+dco\s", ln)), None)
    if i is None:
        raise RingNoiseError("spice/dco.sp has no .subckt dco line")
    j = i
    while j + 1 < len(lines) and lines[j + 1].startswith("+"):
        j += 1
    lines[j] = lines[j] + " ph1 ph2"
    return "\n".join(lines) + "\n"


def setup(work_dir, header, netlist):
    os.makedirs(work_dir, exist_ok=True)
    dm_spiceinit(work_dir)
    _write(os.path.join(work_dir, "corner.inc"), _text(header) + "\n")
    _write(os.path.join(work_dir, "cells.inc"), _text(netlist) + "\n")
    with open(os.path.join(ROOT, "spice", "dco.sp")) as f:
        lv = f.read()
    _write(os.path.join(work_dir, "level.inc"), lv)
    _write(os.path.join(work_dir, "level_ports.inc"), level_with_ports(lv))
    if not re.search(r"(?i)\bobuf\b", _text(netlist)):
        raise RingNoiseError("the netlist has no obuf (ph0's load)")


def code_inc(coarse, fine):
    out = ["* code bits: coarse %d, fine %d" % (coarse, fine)]
    for k in range(6):
        out.append("Vc%d c%d 0 %s" % (k, k, "{vdd}" if (coarse >> k) & 1 else "0"))
    for i in range(63):
        out.append("Vf%d f%d 0 %s" % (i, i, "{vdd}" if i < fine else "0"))
    return "\n".join(out) + "\n"


def run_ngspice(work_dir, deck, done_mark):
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=work_dir, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RingNoiseError("ngspice timed out on %s" % deck)
    out = p.stdout + "\n" + p.stderr
    _write(os.path.join(work_dir, deck[:-3] + ".log"), out)
    for line in out.splitlines():
        # .noise and .ac print "Reference value : x" with no line end before the op's notes
        low = re.sub(r"^\s*reference value\s*:\s*[-+]?[\d.]+(e[-+]?\d+)?", "", line.lower())
        if low.lstrip().startswith("warning"):
            continue
        if "timestep too small" in low:
            raise RingNoiseAbort("ngspice aborted %s: %s" % (deck, line.strip()))
        if ("aborted" in low or "fatal" in low
                or re.search(r"(^|\W)error(\W|$)", low) or "no such" in low or "failed" in low
                or "can't find" in low or "unknown" in low and "model" in low):
            raise RingNoiseError("ngspice error in %s: %s" % (deck, line.strip()))
    if p.returncode != 0:
        raise RingNoiseError("ngspice exit %d on %s" % (p.returncode, deck))
    if done_mark not in out:
        raise RingNoiseError("%s did not reach its end (%s missing)" % (deck, done_mark))
    return out, time.time() - t0


# ---------------------------------------------------------------- 1. code nearest the target
def _isf_inc(step, tstop, tmeas0, kicks=(), amp=0.0, note=""):
    inc = ["* " + (note or "no kicks: the ring alone"),
           ".param tstep=%.6g" % step,
           ".csparam tstep=%.6g" % step,
           ".csparam tstop=%.6g" % tstop,
           ".csparam tmeas0=%.6g" % tmeas0]
    if not kicks:
        inc.append("Ikick 0 ph0 dc 0")
        return "\n".join(inc) + "\n"
    inc.append("Ikick 0 ph0 pwl(0 0")
    for tk in kicks:
        a, b = tk - KICK_WIDTH / 2, tk + KICK_WIDTH / 2
        inc.append("+ %.6gp 0 %.6gp %.6g %.6gp %.6g %.6gp 0" % (
            (a - KICK_EDGE) * 1e12, a * 1e12, amp, b * 1e12, amp, (b + KICK_EDGE) * 1e12))
    inc[-1] += ")"
    return "\n".join(inc) + "\n"


def kick_charge(inc):
    """Charge of the Ikick PWL in an isf.inc text (trapezoidal integral of its points)."""
    m = re.search(r"(?s)Ikick 0 ph0 pwl\((.*)\)", inc)
    if not m:
        raise RingNoiseError("no kick source in isf.inc")
    tok = m.group(1).replace("+", " ").split()
    t = [float(x[:-1]) * 1e-12 if x.endswith("p") else float(x) for x in tok[0::2]]
    i = [float(x) for x in tok[1::2]]
    return float(_trapz(np.array(i), np.array(t)))


def ring_point(work_dir, coarse, fine, t_est, vring):
    """Frequency and the DCO's vreg current at one code: ring_isf.sp without kicks, trap at 50
    steps a cycle, the mean period of SEARCH_CYCLES cycles of ph0 (at vring/2: the ring swings
    0..vreg, vring the header's vref) after two of start-up. A run whose
    window held too few cycles is run again longer; one whose step came out coarser than 0.9 of
    its aim at the measured period again at that period; an aborted run again at the next finer
    step of SEARCH_SPC (at most 10 runs)."""
    rd = os.path.join(work_dir, "code_search", "c%02d_f%02d" % (coarse, fine))
    os.makedirs(rd, exist_ok=True)
    dm_spiceinit(rd)
    for name in ("corner.inc", "cells.inc", "level.inc"):
        _write(os.path.join(rd, name), open(os.path.join(work_dir, name)).read())
    _write(os.path.join(rd, "code.inc"), code_inc(coarse, fine))
    _write(os.path.join(rd, "ring_isf.sp"), open(os.path.join(HERE, "ring_isf.sp")).read())
    spc = list(SEARCH_SPC)
    for _ in range(10):
        step = t_est / spc[0]
        t_en = 20e-12 + 10 * step
        t0 = t_en + 2 * t_est
        tstop = t0 + (SEARCH_CYCLES + 1.3) * t_est * 1.05
        _write(os.path.join(rd, "isf.inc"), _isf_inc(step, tstop, t0))
        try:
            out, _ = run_ngspice(rd, "ring_isf.sp", "isf_done")
        except RingNoiseAbort as e:
            # BSIM-CMG through OSDI fails Newton now and then at some step sizes (docs/dco.md,
            # failure 2): the same run at the next finer step
            if len(spc) < 2:
                raise
            log("code %d/%d: %s; again at %d steps a cycle" % (coarse, fine, e, spc[1]))
            spc.pop(0)
            continue
        m = re.search(r"(?m)^iavg_isf\s*=\s*(\S+)", out)
        if not m:
            raise RingNoiseError("no supply current at code %d/%d" % (coarse, fine))
        data = np.loadtxt(os.path.join(rd, "isf_wave.txt"))
        rise, _ = crossings(data[:, 0], data[:, 1], vring / 2)
        rise = rise[rise > t0]
        if len(rise) < SEARCH_CYCLES + 1:
            t_est *= 1.8
            continue
        per = (rise[SEARCH_CYCLES] - rise[0]) / SEARCH_CYCLES
        if step > per / (0.9 * spc[0]):
            t_est = per
            continue
        return 1.0 / per, -float(m.group(1))
    raise RingNoiseError("no settled frequency at code %d/%d" % (coarse, fine))


def find_code(work_dir, header, netlist, f_target):
    vring = header_value(header, "vref")   # the ring's supply vreg is an ideal source at vref
    known = {}
    power = {}   # the DCO's vreg current at each code

    def f(c, k):
        if (c, k) not in known:
            # expected period: the nearest measured code, else the target's
            t_est = 1.0 / f_target
            if known:
                near = min(known, key=lambda q: abs(q[0] - c) * 64 + abs(q[1] - k))
                t_est = 1.0 / known[near] * (1 + 0.03 * (c - near[0]) + 0.0015 * (k - near[1]))
            known[(c, k)], power[(c, k)] = ring_point(work_dir, c, k, max(t_est, 50e-12), vring)
        return known[(c, k)]

    # f falls as the code rises (design review R1), and the period is nearly linear in either
    # code: secant steps on the period, then the bracketing neighbours; the code kept is the
    # nearest measured one. At fine 32 over the coarse code first, then over the fine code.
    def search(fn, lo, hi, top):
        # the bracket is lo..hi, widened to top when hi is still faster than the target
        tgt = 1.0 / f_target
        pts = {lo: 1.0 / fn(lo), hi: 1.0 / fn(hi)}
        if pts[hi] <= tgt and top != hi:
            pts[top] = 1.0 / fn(top)
        for _ in range(12):
            below = [x for x in pts if pts[x] <= tgt]     # faster than the target
            above = [x for x in pts if pts[x] > tgt]
            if not below or not above:
                break
            a, b = max(below), min(above)
            if b - a <= 1:
                break
            x = a + (tgt - pts[a]) * (b - a) / (pts[b] - pts[a])
            x = int(round(x))
            x = min(max(x, a + 1), b - 1)
            if x in pts:
                break
            pts[x] = 1.0 / fn(x)
        return min(pts, key=lambda x: abs(1.0 / pts[x] - f_target))

    # coarse 32 is below 5 GHz at every corner (docs/dco.md: the 3.75 GHz band is 15 at tt, 30
    # at ff), so the first bracket is 0..32 and the slow bands above are run only when needed
    c = search(lambda x: f(x, 32), 0, 32, 63)
    k = search(lambda x: f(c, x), 0, 63, 63)
    pw = power.get((c, k))
    if pw is None:
        raise RingNoiseError("no supply current read at the chosen code")
    log("code nearest %.4g GHz: coarse %d fine %d, %.4f GHz at 50 steps a cycle, %d runs"
        % (f_target / 1e9, c, k, known[(c, k)] / 1e9, len(known)))
    return c, k, known[(c, k)], pw


# ---------------------------------------------------------------- 2. ISF transient
def crossings(t, v, level):
    """Rising and falling crossing times of v through level (cubic through four samples)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    rise, fall = [], []
    for i in idx:
        a, b = max(i - 1, 0), min(i + 3, len(t))
        tt, ss = t[a:b], s[a:b]
        tc = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
        if len(tt) == 4 and np.all(np.diff(ss) > 0) or len(tt) == 4 and np.all(np.diff(ss) < 0):
            # inverse cubic interpolation t(s) through the four samples around the crossing
            w = 0.0
            for m in range(4):
                lm = 1.0
                for n in range(4):
                    if n != m:
                        lm *= (0.0 - ss[n]) / (ss[m] - ss[n])
                w += lm * tt[m]
            if t[i] <= w <= t[i + 1]:
                tc = w
        (rise if s[i + 1] > s[i] else fall).append(tc)
    return np.array(rise), np.array(fall)


def isf_run(work_dir, coarse, fine, f_est, i_est, vring):
    T = 1.0 / f_est
    # dq: a small share of one node's charge a cycle (i_est: the DCO's vreg current at the code,
    # about 70 uA at 5 GHz, tt)
    i_avg = i_est if i_est else 1e-4 * f_est / 5e9
    dq = KICK_SHARE * i_avg * T / 3.0
    amp = dq / (KICK_WIDTH + KICK_EDGE)
    _write(os.path.join(work_dir, "code.inc"), code_inc(coarse, fine))
    _write(os.path.join(work_dir, "ring_isf.sp"), open(os.path.join(HERE, "ring_isf.sp")).read())
    for n_try, spc in enumerate(ISF_SPC):
        step = T / spc
        t_en = 20e-12 + 10 * step
        t_first = t_en + (START_CYCLES + PERIOD_CYCLES + 1) * T
        # phases spread over one cycle: kick n lands about (n + 0.5)/N_KICKS of a cycle after an
        # edge of the expected grid (its true phase is read from the waveform)
        kicks = [t_first + (n * KICK_SPACING + (n + 0.5) / N_KICKS) * T for n in range(N_KICKS)]
        tstop = kicks[-1] + (SETTLE_READ + 1.6) * T
        note = ("ISF kicks: dq %.4g C each (trapezoids of %.3g A, top %.3g s, edges %.3g s), "
                "%d kicks %d cycles apart" % (dq, amp, KICK_WIDTH, KICK_EDGE, N_KICKS,
                                              KICK_SPACING))
        inc = _isf_inc(step, tstop, t_en + START_CYCLES * T, kicks, amp, note)
        q = kick_charge(inc)
        if abs(q / (dq * N_KICKS) - 1) > 1e-3:
            raise RingNoiseError("the kick source carries %.4g C, not %d x %.4g" % (q, N_KICKS, dq))
        _write(os.path.join(work_dir, "isf.inc"), inc)
        try:
            out, wall = run_ngspice(work_dir, "ring_isf.sp", "isf_done")
            break
        except RingNoiseAbort as e:
            if n_try + 1 == len(ISF_SPC):
                raise
            log("ISF transient: %s; again at %d steps a cycle" % (e, ISF_SPC[n_try + 1]))
    m = re.search(r"(?m)^iavg_isf\s*=\s*(\S+)", out)
    if not m:
        raise RingNoiseError("ring_isf.sp printed no supply current")
    i_isf = -float(m.group(1))
    m = re.search(r"(?m)^iavg_vdd\s*=\s*(\S+)", out)
    if not m:
        raise RingNoiseError("ring_isf.sp printed no vdd current")
    i_vdd = -float(m.group(1))
    with open(os.path.join(work_dir, "isf_meta.json"), "w") as fh:
        json.dump(dict(kicks=kicks, dq=dq, T_est=T, step=step, tstop=tstop, i_avg=i_isf,
                       i_vdd=i_vdd, wall=wall, vring=vring), fh)
    return load_isf(work_dir)


def load_isf(work_dir):
    with open(os.path.join(work_dir, "isf_meta.json")) as fh:
        r = json.load(fh)
    tstop = r["tstop"]
    data = np.loadtxt(os.path.join(work_dir, "isf_wave.txt"))
    if data.ndim != 2 or data.shape[1] < 6:
        raise RingNoiseError("isf_wave.txt has an unexpected shape %s" % (data.shape,))
    t = data[:, 0]
    v = [data[:, 1], data[:, 3], data[:, 5]]
    if t[-1] < tstop * 0.999:
        raise RingNoiseError("the ISF transient stopped at %.4g s of %.4g" % (t[-1], tstop))
    log("ISF transient: %d points, %.0f s wall" % (len(t), r["wall"]))
    r.update(t=t, v=v)
    return r


def read_isf(r):
    t, v, kicks, vring = r["t"], r["v"], r["kicks"], r["vring"]
    edges = [crossings(t, vn, vring / 2) for vn in v]     # (rise, fall) per node, at vreg/2
    r0 = edges[0][0]
    T0 = r["T_est"]
    # unperturbed period: ph0 rising edges in the window before the first kick
    t_a = kicks[0] - (PERIOD_CYCLES + 0.5) * T0
    if PERIOD_CYCLES < 3:
        raise RingNoiseError("PERIOD_CYCLES must leave two windows before the first kick")
    ref = r0[(r0 > t_a) & (r0 < kicks[0] - 0.3 * T0)]
    if len(ref) < PERIOD_CYCLES - 1:
        raise RingNoiseError("too few unperturbed cycles before the first kick (%d)" % len(ref))
    n = np.arange(len(ref))
    T, a0 = np.polyfit(n, ref, 1)
    jit = np.max(np.abs(ref - (a0 + T * n)))
    if jit > 1e-3 * T:
        raise RingNoiseError("the ring is not periodic before the kicks (%.3g s off the grid)"
                             % jit)
    # all six edge trains, each as the offset from its own grid (anchored before the first kick)
    trains = []
    for rise, fall in edges:
        for tr in (rise, fall):
            pre = tr[(tr > t_a) & (tr < kicks[0] - 0.3 * T0)]
            if len(pre) < 2:
                raise RingNoiseError("an edge train has no edges before the first kick")
            anchor = np.mean(pre - T * np.round((pre - pre[0]) / T))
            trains.append((tr, anchor))

    def offset_at(t_lo, t_hi):
        offs = []
        for tr, anchor in trains:
            sel = tr[(tr >= t_lo) & (tr < t_hi)]
            for e in sel:
                offs.append((e - anchor) - T * np.round((e - anchor) / T))
        if len(offs) < 6:
            raise RingNoiseError("fewer than six edges in %.4g..%.4g s" % (t_lo, t_hi))
        return np.mean(offs), np.ptp(offs)

    xs, dphi, settle = [], [], []
    for tk in kicks:
        # mean edge offset in one-cycle windows two and one cycles before the kick and one and
        # two cycles after it (the window two before is the previous kick's first window after:
        # settled by then, see the check in measure). The ring's period drifts slowly after
        # start-up (0.1 % over the run at ss, coarse 1), so each side is carried to the kick's
        # time along its own drift.
        pre2, _ = offset_at(tk - 2.02 * T, tk - 1.02 * T)
        pre, pre_spread = offset_at(tk - 1.02 * T, tk - 0.02 * T)
        post1, _ = offset_at(tk + (SETTLE_READ - 1.5) * T, tk + (SETTLE_READ - 0.5) * T)
        post, post_spread = offset_at(tk + (SETTLE_READ - 0.5) * T, tk + (SETTLE_READ + 0.5) * T)
        d_pre = pre - pre2
        d_post = post - post1
        dt = (post - SETTLE_READ * d_post) - (pre + 0.52 * d_pre)
        # phase of the kick: from the last ph0 rising edge before it
        last = r0[r0 < tk - 0.02 * T]
        x = ((tk - last[-1]) / T) % 1.0
        xs.append(x)
        dphi.append(-2 * math.pi * dt / T)     # earlier edges: phase advance
        settle.append((post1 - pre, post - pre, d_post - d_pre, pre_spread, post_spread))
    xs = np.array(xs)
    dphi = np.array(dphi)
    if T / r["step"] < 200:
        raise RingNoiseError("only %.0f steps a cycle in the ISF transient" % (T / r["step"]))
    # the swing and the bias points, from the last unperturbed cycle before the first kick
    c0 = ref[-1] - T
    return dict(T=T, f=1.0 / T, x=xs, g=dphi / r["dq"], dphi=dphi, settle=settle, c0=c0)


def bias_points(r, isf):
    t, v = r["t"], r["v"]
    T, c0 = isf["T"], isf["c0"]
    xb = np.arange(N_BIAS) / float(N_BIAS)
    pts = []
    for x in xb:
        tb = c0 + x * T
        pts.append([float(np.interp(tb, t, vn)) for vn in v])
    sel = (t >= c0) & (t <= c0 + T)
    swing = float(np.max(v[0][sel]) - np.min(v[0][sel]))
    return xb, pts, swing


# ---------------------------------------------------------------- 3. noise at the bias points
def parse_raw(path):
    """ngspice ascii raw file with one point: list of (name, value)."""
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        iv = lines.index("Variables:")
        ia = lines.index("Values:")
    except ValueError:
        raise RingNoiseError("%s is not an ascii raw file" % path)
    names = [ln.split()[1] for ln in lines[iv + 1:ia]]
    vals = []
    for ln in lines[ia + 1:]:
        parts = ln.split()
        if not parts:
            continue
        vals.append(float(parts[-1]))
    if len(vals) != len(names):
        raise RingNoiseError("%s: %d names, %d values" % (path, len(names), len(vals)))
    return list(zip(names, vals))


RAIL_MARGIN_V = 1e-3   # held ring nodes stay this far inside the rails (measure, above)


def _noise_points(work_dir, pts, idx, prefix):
    """One ngspice run of ring_noise.sp over the bias points pts (their numbers idx): per point the
    capacitance of ph0 and the devices' white and flicker noise (nz files named prefix + number)."""
    ctl = []
    for j, (a, b, c) in zip(idx, pts):
        ctl += ["alter vh0 dc = %.6g" % a, "alter vh1 dc = %.6g" % b, "alter vh2 dc = %.6g" % c,
                "noise v(sense) vh0 lin 1 %g %g 1" % (F_NOISE, F_NOISE),
                "write %s%02d.raw" % (prefix, j),
                "ac lin 1 %g %g" % (F_CAP, F_CAP),
                "let cnode = -imag(vh0#branch)/(2*pi*%g)" % F_CAP,
                "echo \"cnode_%02d = $&cnode\"" % j]
    _write(os.path.join(work_dir, "points.inc"), "\n".join(ctl) + "\n")
    out, wall = run_ngspice(work_dir, "ring_noise.sp", "noise_done")
    caps, white, flick = [], [], []
    for j in idx:
        m = re.search(r"(?m)^cnode_%02d\s*=\s*(\S+)" % j, out)
        if not m:
            raise RingNoiseError("no capacitance at bias point %d" % j)
        caps.append(float(m.group(1)))
        rows = parse_raw(os.path.join(work_dir, "%s%02d.raw" % (prefix, j)))
        tot, fl = {}, {}
        for name, val in rows:
            mm = re.match(r"onoise_(.+?)(_1overf)?$", name)
            if (not mm or name == "onoise_spectrum"
                    or re.search(r"_(id|rd|rs|rg|ig\w*|corl)$", name)):
                continue
            dev = mm.group(1)
            if mm.group(2):
                fl[dev] = val * val * F_NOISE          # K: S_fl = K / f  (A^2)
            else:
                tot[dev] = val * val                   # A^2/Hz at F_NOISE
        if not tot:
            raise RingNoiseError("no device noise in %s%02d.raw" % (prefix, j))
        white.append({d: max(tot[d] - fl.get(d, 0.0) / F_NOISE, 0.0) for d in tot})
        flick.append(fl)
    return caps, white, flick, wall


# A bias point whose operating point ngspice found singular (a FinFET varactor's internal node at
# Vds = 0) can come back with a capacitance or a noise far off its neighbours' (at ss with doubled
# wires: 59 fF and 5.7 A^2/Hz against 5 fF and 1e-23; docs/failures.md, 62). Such a point (its ph0
# capacitance outside 1/CAP_BAND to CAP_BAND times the points' median, or its white noise over WHITE_BAND times
# the median) is run again with every held node moved RETRY_SHIFT_V toward mid-rail, then twice
# that; a point still off after that fails the bench. The bench logs each point run again.
CAP_BAND, WHITE_BAND = 4.0, 100.0   # the points read 0.36-1.17 x the median capacitance and at most 2.4 x the median noise (W-1, M-3)
RETRY_SHIFT_V = 0.5e-3


def _off(caps, white):
    c_med = float(np.median(caps))
    w_tot = [sum(w.values()) for w in white]
    w_med = float(np.median(w_tot))
    return [j for j in range(len(caps))
            if not (c_med / CAP_BAND <= caps[j] <= c_med * CAP_BAND) or w_tot[j] > WHITE_BAND * w_med]


def noise_run(work_dir, coarse, fine, pts, vring):
    _write(os.path.join(work_dir, "code.inc"), code_inc(coarse, fine))
    _write(os.path.join(work_dir, "ring_noise.sp"),
           open(os.path.join(HERE, "ring_noise.sp")).read())
    idx = list(range(len(pts)))
    caps, white, flick, wall = _noise_points(work_dir, pts, idx, "nz_")
    for attempt in (1, 2):
        bad = _off(caps, white)
        if not bad:
            break
        d = attempt * RETRY_SHIFT_V
        moved = [tuple(v + d if v < vring / 2 else v - d for v in pts[j]) for j in bad]
        log("noise: bias point(s) %s off their neighbours (capacitance %s fF): run again with the "
            "held nodes %.1f mV toward mid-rail" % (", ".join(str(j) for j in bad),
                                                    ", ".join("%.3g" % (caps[j] * 1e15) for j in bad), d * 1e3))
        c2, w2, f2, wl = _noise_points(work_dir, moved, bad, "nz_retry%d_" % attempt)
        wall += wl
        for k, j in enumerate(bad):
            caps[j], white[j], flick[j] = c2[k], w2[k], f2[k]
    bad = _off(caps, white)
    if bad:
        raise RingNoiseError("bias point(s) %s still off their neighbours after two runs with moved "
                             "bias" % ", ".join(str(j) for j in bad))
    log("noise at %d bias points: %.0f s wall" % (len(pts), wall))
    return caps, white, flick, wall


# ---------------------------------------------------------------- 4.-5. combination and jitter
def periodic_interp(x, xs, ys):
    o = np.argsort(xs)
    xs, ys = xs[o], ys[o]
    xe = np.concatenate([xs - 1.0, xs, xs + 1.0])
    ye = np.concatenate([ys, ys, ys])
    return np.interp(x, xe, ye)


def loop_hp2(f):
    """|1 - H|^2 of the type-II loop (zeta, -3 dB bandwidth LOOP_BW)."""
    k = 1 + 2 * ZETA ** 2
    wn = 2 * math.pi * LOOP_BW / math.sqrt(k + math.sqrt(k * k + 1))
    w = 2 * math.pi * f
    num = w ** 4
    den = (wn ** 2 - w ** 2) ** 2 + (2 * ZETA * wn * w) ** 2
    return num / den


def loop_lp2(f):
    k = 1 + 2 * ZETA ** 2
    wn = 2 * math.pi * LOOP_BW / math.sqrt(k + math.sqrt(k * k + 1))
    w = 2 * math.pi * f
    num = wn ** 4 + (2 * ZETA * wn * w) ** 2
    den = (wn ** 2 - w ** 2) ** 2 + (2 * ZETA * wn * w) ** 2
    return num / den


def _grid():
    f = np.logspace(math.log10(JIT_F1), math.log10(JIT_F2), 4001)
    return f


def ring_jitter(l_w_1mhz_lin, fc, f0, flicker=True, white=True):
    f = _grid()
    L = np.zeros_like(f)
    if white:
        L += l_w_1mhz_lin * (1e6 / f) ** 2
    if flicker:
        L += l_w_1mhz_lin * (1e6 / f) ** 2 * fc / f
    y = 2 * L * loop_hp2(f)
    var = _trapz(y, f)
    return math.sqrt(var) / (2 * math.pi * f0)


def combine(isf, xb, caps, white, flick, swing):
    gb = periodic_interp(xb, isf["x"], isf["g"])          # Gamma/q_max at the bias points
    sw = np.array([sum(w.values()) for w in white])         # white A^2/Hz into ph0
    white_eff = float(np.mean(gb ** 2 * sw))
    devs = sorted(set().union(*[set(fl) for fl in flick]))
    fl_sum = 0.0
    per_dev = {}
    for d in devs:
        k = np.array([fl.get(d, 0.0) for fl in flick])
        a = float(np.mean(gb * np.sqrt(k)))
        per_dev[d] = a * a
        fl_sum += a * a
    fc = fl_sum / white_eff
    l_w = 3 * white_eff / (8 * math.pi ** 2 * 1e12)           # at 1 MHz, three nodes
    cnode = float(np.mean(caps))
    qmax = cnode * swing
    # ISF statistics on a fine grid (periodic linear interpolation of the kick samples)
    xf = (np.arange(1024) + 0.5) / 1024
    gf = periodic_interp(xf, isf["x"], isf["g"]) * qmax
    gamma_rms = float(np.sqrt(np.mean(gf ** 2)))
    gamma_dc = float(np.mean(gf))
    # stationary form (the brief's formula with a cycle-mean noise) for comparison
    l_w_stat = 3 * gamma_rms ** 2 * float(np.mean(sw)) / (8 * math.pi ** 2 * qmax ** 2 * 1e12)
    top = sorted(per_dev.items(), key=lambda kv: -kv[1])[:4]
    return dict(l_w=l_w, fc=fc, qmax=qmax, cnode=cnode, gamma_rms=gamma_rms, gamma_dc=gamma_dc,
                l_w_stat=l_w_stat, top_flicker=top, sw_mean=float(np.mean(sw)))


def measure(work_dir, header, netlist, f_target_hz, code=None):
    """Ring phase-noise estimate at the code nearest f_target_hz. Returns a dict of figures:
    white_fm_dbc_1mhz, flicker_corner_hz, f_meas_hz, gamma_rms, gamma_dc, qmax_fc,
    ring_jitter_ps (and a few more, see the keys). code=(coarse, fine) skips the search (a
    caller that has the corner's DCO table). Raises RingNoiseError on any failure."""
    t_start = time.time()
    work_dir = os.path.abspath(work_dir)
    setup(work_dir, header, netlist)
    vdd = header_value(header, "vdd")
    vring = header_value(header, "vref")   # the ring's supply vreg: an ideal source at vref
    if code is None:
        coarse, fine, f_est, i_est = find_code(work_dir, header, netlist, f_target_hz)
    else:
        # the caller's code: one short run for its period and current (the kicks' spacing and size)
        coarse, fine = code
        f_est, i_est = ring_point(work_dir, coarse, fine, 1.0 / f_target_hz, vring)
    r = isf_run(work_dir, coarse, fine, f_est, i_est, vring)
    isf = read_isf(r)
    big = max(abs(v[1]) for v in isf["settle"])
    for n, (s1, s2, dd, sp0, sp1) in enumerate(isf["settle"]):
        # the drift a cycle must be the same before and after the kick (the ring's own slow
        # drift, not the kick still settling): within 3 % of the largest shift
        if abs(dd) > 0.03 * big:
            raise RingNoiseError("kick %d: the drift a cycle changes by %.3g s across the kick "
                                 "(not settled, or the ring drifts unevenly)" % (n, dd))
    xb, pts, swing = bias_points(r, isf)
    # A node held at or past a rail (the transient's undershoot, -0.13 mV at tt with the skewed
    # buffer stage) leaves devices at Vds = 0 where the operating point is singular and the noise
    # read is garbage (docs/failures.md, 62); holding it RAIL_MARGIN_V inside the rail changes no
    # device's region.
    pts = [tuple(min(max(v, RAIL_MARGIN_V), vring - RAIL_MARGIN_V) for v in p) for p in pts]
    caps, white, flick, wall_n = noise_run(work_dir, coarse, fine, pts, vring)
    c = combine(isf, xb, caps, white, flick, swing)
    f0 = isf["f"]
    if not c["l_w"] > 0:
        raise RingNoiseError("white FM came out %r" % c["l_w"])
    l_w_db = 10 * math.log10(c["l_w"])
    jit = ring_jitter(c["l_w"], c["fc"], f0)
    jit_w = ring_jitter(c["l_w"], c["fc"], f0, flicker=False)
    jit_f = ring_jitter(c["l_w"], c["fc"], f0, white=False)
    with open(os.path.join(work_dir, "isf.csv"), "w") as fh:
        fh.write("x,gamma,dphi_rad,shift_prev_ps,shift_ps\n")
        for n in np.argsort(isf["x"]):
            s1, s2 = isf["settle"][n][:2]
            fh.write("%.5f,%.6g,%.6g,%.6g,%.6g\n" % (isf["x"][n], isf["g"][n] * c["qmax"],
                                                     isf["dphi"][n], s1 * 1e12, s2 * 1e12))
    with open(os.path.join(work_dir, "bias_noise.csv"), "w") as fh:
        fh.write("x,v_ph0,v_ph1,v_ph2,c_ph0_f,s_white_a2hz,k_flicker_a2\n")
        for j in range(len(xb)):
            fh.write("%.5f,%.5f,%.5f,%.5f,%.5g,%.5g,%.5g\n" % (
                xb[j], pts[j][0], pts[j][1], pts[j][2], caps[j], sum(white[j].values()),
                sum(flick[j].values())))
    log("flicker by device (largest): " + ", ".join("%s %.3g" % kv for kv in c["top_flicker"]))
    log("stationary-form white FM at 1 MHz (cycle-mean noise): %.2f dBc/Hz"
        % (10 * math.log10(c["l_w_stat"])))
    res = {
        "white_fm_dbc_1mhz": l_w_db,
        "flicker_corner_hz": c["fc"],
        "f_meas_hz": f0,
        "gamma_rms": c["gamma_rms"],
        "gamma_dc": c["gamma_dc"],
        "qmax_fc": c["qmax"] * 1e15,
        "ring_jitter_ps": jit * 1e12,
        "ring_thermal_jitter_ps": jit_w * 1e12,
        "ring_flicker_jitter_ps": jit_f * 1e12,
        "ring_power_uw": (r["i_avg"] * vring + r["i_vdd"] * vdd) * 1e6,
        "dq_over_qmax": r["dq"] / c["qmax"],
        "code_coarse": coarse,
        "code_fine": fine,
        "ringnoise_wall_s": time.time() - t_start,
    }
    bad = [k for k, v in res.items() if not math.isfinite(v)]
    if bad or c["l_w"] <= 0 or c["fc"] < 0 or c["qmax"] <= 0:
        raise RingNoiseError("figures out of range: %s" % (bad or res))
    return res


def loop_integral(s_t, f=None):
    """sqrt(int s_t(f) |H_lp|^2 df) over 10 kHz..100 MHz, s_t single-sided in s^2/Hz."""
    f = _grid() if f is None else f
    y = np.array([s_t(x) for x in f]) * np.array([loop_lp2(x) for x in f])
    return math.sqrt(_trapz(y, f))


def budget(l_w_dbc_1mhz, fc_hz, f0_hz, tau_ps, dither_ps, fref_hz=250e6, ref_dbc=-150.0):
    """Jitter budget lines in ps rms, 10 kHz..100 MHz, 10 MHz type-II loop, zeta 1.2:
    ring thermal and flicker (high-passed), TDC quantization tau^2/12 sampled at fref (white,
    single-sided 2 tau^2/(12 fref), low-passed), sigma-delta dither (as measured in the loop),
    reference floor ref_dbc at fref (time PSD 2 L/(2 pi fref)^2, low-passed); RSS."""
    lw = 10 ** (l_w_dbc_1mhz / 10.0)
    tau = tau_ps * 1e-12
    lines = {
        "ring_thermal": ring_jitter(lw, fc_hz, f0_hz, flicker=False) * 1e12,
        "ring_flicker": ring_jitter(lw, fc_hz, f0_hz, white=False) * 1e12,
        "tdc_quant": loop_integral(lambda f: 2 * tau * tau / 12.0 / fref_hz) * 1e12,
        "sd_dither": dither_ps,
        "reference": loop_integral(
            lambda f: 2 * 10 ** (ref_dbc / 10.0) / (2 * math.pi * fref_hz) ** 2) * 1e12,
    }
    lines["rss"] = math.sqrt(sum(v * v for v in lines.values()))
    return lines


def main():
    wd = os.environ["SIGNOFF_DIR"]
    res = measure(os.path.join(wd, "ringnoise"), os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], 5.0e9)
    for k in ("white_fm_dbc_1mhz", "flicker_corner_hz", "f_meas_hz", "gamma_rms", "gamma_dc",
              "qmax_fc", "ring_jitter_ps", "ring_thermal_jitter_ps", "ring_flicker_jitter_ps",
              "ring_power_uw", "code_coarse", "code_fine", "ringnoise_wall_s"):
        print("%s = %.6g" % (k, res[k]))


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--budget":
            # python3 benches/ring_noise.py --budget L_W_DBC_1MHZ FC_HZ F0_HZ TAU_PS DITHER_PS
            a = [float(x) for x in sys.argv[2:7]]
            if len(a) != 5:
                raise RingNoiseError("--budget takes L_w(1 MHz) dBc/Hz, f_c Hz, f0 Hz, tau ps, "
                                     "dither ps")
            for k, v in budget(*a).items():
                print("budget_%s_ps = %.3f" % (k, v))
            sys.exit(0)
        main()
    except Exception as e:  # any failed run, measure or check fails the bench
        sys.stderr.write("ringnoise bench failed: %s\n" % str(e).replace("=", ":"))
        sys.exit(1)
