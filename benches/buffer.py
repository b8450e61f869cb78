#!/usr/bin/env python3
"""Buffer bench (signoff command bench, one corner a run; rows duty_low and duty_high).

The DCO (spice/dco.sp) drives the output buffer OBUF (spice/obuf.sp) into 20 fF x cscale, at
2.5, 3.75 and 5.0 GHz. The deck is benches/buffer.sp; this script writes only what it includes
(buffer.inc: seed, corner, leaves, mm, the segments of the run) and reads what it writes.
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
2. Mismatch: the 40 seeds of SEEDS (the same at every corner), each ONE transient of
   benches/buffer.sp with mm = 1, so every device of the DCO and OBUF draws its delvtrand from
   sigvt1/sqrt(nfin) (the deck instantiates the DCO and OBUF first and in the same order as the
   bench's earlier decks, so a seed draws the same chip as before); the three frequencies run in
   that transient on the same draw (one chip), in segments:
     5.0 GHz  from rest (en rises at 20 ps); the cycle read starts at clk_out's first edge after
              SETTLE_PERIODS periods (the same cycle as the earlier bench's)
     (the first N_CHECK seeds) 5.0 GHz at each other supply: vdd steps (5 ps RC) right after the
              cycle above; the cycle read starts at the first edge VDD_SETTLE later
     3.75 GHz, then 2.5 GHz: the codes switch right after the previous segment's last edge (at
              the corner's vdd); the cycle read starts at the first edge SWITCH_PERIODS periods of
              the new frequency later
   The deck stops the transient at clk_out's crossings and switches as soon as a segment's cycle
   has ended, so no time is run for a slower or faster seed's margin.
   Trap at a fixed step of STEP (2.5 ps: 1/80 of the 5.0 GHz period, 1/160 of 2.5 GHz's).
   Accuracy of a duty (docs/obuf.md, "Fourth bench method"): within 0.04 points of the earlier
   bench's figure of the same cycle at 1/210 of a period (tt, 40 seeds, runs R-5 and N-1: 5.0 GHz
   -0.006 mean, -0.030..+0.022; the check seeds at the other supplies -0.033..+0.030). At 3.75 and
   2.5 GHz the cycle read is a settled one, where the earlier bench read the first cycle from rest,
   which ran high (2.5 GHz, nominal, tt: 49.82 against 49.79 for the later cycles): new minus old
   -0.016 mean at 3.75 GHz, -0.041 (-0.095..-0.008) at 2.5 GHz. The first cycle after a code
   switch, from the edge about 0.4 periods on, is not settled (0.1-1.1 points off); the one from
   the edge about 0.9 periods on agrees with the later ones within 0.02 points (runs D-6, D-7).
   At ss (OBUF's edges 11-14 ps) the step's error is smaller (5.0 GHz -0.008..+0.016, N-2, N-4),
   at ff (edges about 5 ps) larger: 5.0 GHz -0.099..+0.077 (sd 0.045) against R-5, and the check
   seeds' shift sigma 0.083 % against 0.019 %, which widens duty_lo/hi at 0.665 V by about 0.2
   points there (run N-3; on the safe side, and open: a finer step at ff costs time).
3. Duty at clk_out: rising and falling crossings of the segment's vdd/2 (linear between steps),
   over whole cycles counted from the segment's first edge of either polarity after its settling,
   each with exactly one opposite edge, all before the segment's end; the summed high time over
   the summed period. The ring node ph0's own duty at vref/2 (it swings 0..vreg) over the cycle
   that starts at its first edge after a quarter period before clk_out's first edge (ph0 leads
   clk_out by OBUF's delay).
   Per frequency: mean and sigma (n - 1) over the seeds.
4. The other supplies: nominal devices (mm = 0) in one transient at the three frequencies, at the
   corner's vdd (NOM_CYCLES whole cycles a frequency, their spread printed, which shows the
   settling is long enough), with two more OBUFs on vdd sources of their own at the other supplies
   driven by an ideal copy of ph0, read over their own NOM_CYCLES cycles in the same segment (the
   same ring: ph0's duty moved by at most 0.004 % between 0.665 and 0.735 V in the earlier bench,
   which ran every supply as a transient of its own; the copies reproduced its nominal duty
   within 0.006 points at its step, run D-1, within 0.025 at 2.5 ps). And the first N_CHECK seeds at 5.0 GHz at each other supply,
   in the seed's own transient (the same draw; step 2 above). At another supply s and frequency f:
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
import shutil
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
ORDER = ["5g0", "3g75", "2g5"]   # the segments' order: the start from rest at the shortest period
STEP = 2.5e-12          # trap, fixed largest step (s). One step for the whole transient, so it is
                        # set by OBUF's edges (7-14 ps 20-80 %), not by the period: 1/100 of a
                        # period was 0.05 points low at 2.5 GHz (4 ps) and 1/60 0.08 high at
                        # 5.0 GHz (3.3 ps), nominal, tt (run D-1); 3 ps read the check seeds'
                        # shift with 0.10 % of step noise (run D-8); 2.5 ps is within 0.04 at tt
                        # and ss, 0.1 at ff (runs N-1 to N-4)
SETTLE_PERIODS = 1.05   # start-up left out: the ring starts from its stopped state (en low, ph0
                        # high), and clk_out's first rise, about 0.8-0.9 periods in, is not yet
                        # settled: run OB-3 (tt, the DCO whose fine cells take the inverted bit)
                        # read the cycle that starts there 0.3-0.6 % of duty low against the
                        # later ones. 1.05 periods leaves it out with margin at the seeds'
                        # frequency spread (about 2 %)
SWITCH_PERIODS = 0.75   # after a code switch, which the deck makes right after one of clk_out's
                        # edges: the DCO's drivers move the banks' switches within a few tens of
                        # ps, but the ring's edges carry the old load for most of a period: the
                        # cycle from the edge about half a period after the switch read 0.12
                        # points low (nominal, tt, 3.75 GHz), the one from the edge a period after
                        # it agreed with the later cycles within 0.02 (run D-7). 0.75 period takes
                        # the edge about 0.9 periods after the switch
VDD_SETTLE = 80e-12     # after a vdd step (5 ps RC): OBUF's delay is 23-42 ps (ff-ss), so an
                        # edge 80 ps on started its way through stage 2 at the new level
NOM_CYCLES = 3          # the nominal run's cycles a frequency, their spread printed
COPY_SLACK = 0.1        # periods: the copies' edges (other supplies) come a few ps off clk_out's
CODE_MAX_STEP = 5e-12   # the code search's step cap: OBUF's 10 ps edges aborted ngspice at 8 ps
NGSPICE_TIMEOUT = 120   # seconds a seed's transient; a hung run is an error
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


# ---------------------------------------------------------------- 2. one transient, its segments
_ERR = re.compile(r"(?i)(^|\W)(error|fatal|aborted|timestep too small|singular matrix|"
                  r"doanalyses|no such|can't find|unknown model|undefined|failed)")
# what ngspice prints at every stop of the deck's segments (stop when ... / resume)
_STOP = re.compile(r"(?i)doAnalyses: pause requested|simulation interrupted|condition met")


def vtag(v):
    """Name of a supply in the figures: v0665 for 0.665 V."""
    return "v%04d" % round(v * 1000)


def _vec(name, vals, fmt):
    # a one-entry compose makes a scalar that cannot be indexed: pad with one entry
    vals = list(vals) + ([vals[-1]] if len(vals) == 1 else [])
    return "compose %s values %s" % (name, " ".join(fmt % v for v in vals))


def inc_text(seed, header, netlist, mm, codes, segs, copies):
    """segs: list of dicts tag, v, set, ncyc, tail. copies: None or (vdda, vddb)."""
    bound = sum(s["set"] + s["tail"] + (s["ncyc"] + 1.0) * 1.15 / codes[s["tag"]][2] for s in segs)
    return "\n".join([
        "* buffer.inc for benches/buffer.sp, written by benches/buffer.py: seed %d" % seed,
        # ngspice keeps the first .option seed of a deck: ours goes before the header's seed=1
        ".option seed=%d" % seed,
        '.include "%s"' % header,
        '.include "%s"' % netlist,
        ".param mm=%d copies=%d vdda=%.6g vddb=%.6g" % (
            mm, 1 if copies else 0, copies[0] if copies else 0, copies[1] if copies else 0),
        ".control",
        _vec("pc", [codes[s["tag"]][0] for s in segs], "%d"),
        _vec("pf", [codes[s["tag"]][1] for s in segs], "%d"),
        _vec("pv", [s["v"] for s in segs], "%.6g"),
        _vec("pset", [s["set"] for s in segs], "%.5e"),
        _vec("pncyc", [s["ncyc"] for s in segs], "%d"),
        _vec("ptail", [s["tail"] for s in segs], "%.5e"),
        "let nseg = %d" % len(segs),
        "let tstep = %.5e" % STEP,
        "let tstop = %.5e" % (1.3 * bound + 100e-12),
        ".endc",
    ]) + "\n"


def cross(t, x, level, rising):
    b = x > level
    i = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def duty_of(t, v, level, t_from, t_to, ncyc, per_nom, what):
    """Duty over ncyc whole cycles from the first edge of either polarity at or after t_from, all
    before t_to: summed high time over summed period. Also the spread of the per-cycle duties,
    the frequency and the first edge's time."""
    r = cross(t, v, level, True)
    f = cross(t, v, level, False)
    r, f = r[r >= t_from], f[f >= t_from]
    if len(r) == 0 or len(f) == 0:
        raise BenchError("%s: no edges after the settling (a stopped ring)" % what)
    start_rise = r[0] < f[0]
    a_edges, b_edges = (r, f) if start_rise else (f, r)
    if len(a_edges) < ncyc + 1 or a_edges[ncyc] > t_to:
        raise BenchError("%s: fewer than %d whole cycles before the segment's end" % (what, ncyc))
    hi, per, each = 0.0, 0.0, []
    for a, b in zip(a_edges[:ncyc], a_edges[1:ncyc + 1]):
        x = b_edges[(b_edges > a) & (b_edges < b)]
        if len(x) != 1:
            raise BenchError("%s: %d opposite edges in one cycle (a glitch)" % (what, len(x)))
        h = (x[0] - a) if start_rise else (b - x[0])
        hi += h
        per += b - a
        each.append(h / (b - a))
    p = per / ncyc
    if abs(p / per_nom - 1) > 0.10:
        raise BenchError("%s: period %.2f ps against %.2f ps nominal" % (what, p * 1e12, per_nom * 1e12))
    return 100 * hi / per, 100 * (max(each) - min(each)), 1 / p, a_edges[0]


def run_one(workdir, seed, header, netlist, codes, vref, segs, mm=1, copies=None, name=None):
    """One transient of the deck; returns per segment {"duty", "spread", "f", "ph0"} (and with
    copies "duty_a", "duty_b": the copies' duties at vdda, vddb)."""
    name = name or "s%d" % seed
    with open(os.path.join(workdir, "buffer.inc"), "w") as fh:
        fh.write(inc_text(seed, header, netlist, mm, codes, segs, copies))
    wave = os.path.join(workdir, "buf0")
    if os.path.exists(wave):
        os.remove(wave)
    try:
        p = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT * (3 if copies else 1))
    except subprocess.TimeoutExpired:
        raise BenchError("%s: ngspice timed out" % name)
    out = p.stdout + "\n" + p.stderr
    with open(os.path.join(workdir, "%s.log" % name), "w") as fh:
        fh.write(out)
    if p.returncode != 0:
        raise BenchError("%s: ngspice exit %d (%s.log)" % (name, p.returncode, name))
    bad = [ln for ln in out.splitlines()
           if _ERR.search(ln) and not _STOP.search(ln) and not ln.lstrip().lower().startswith("warning")]
    if bad:
        raise BenchError("%s: %s (%s.log)" % (name, bad[0].strip(), name))
    ends = dict((int(float(a)), float(b)) for a, b in re.findall(r"(?m)^bufsw\s+(\S+)\s+(\S+)\s*$", out))
    if sorted(ends) != list(range(len(segs))) or not re.search(r"(?m)^bufend\s", out):
        raise BenchError("%s: %d of %d segments ended (the transient stopped early; %s.log)"
                         % (name, len(ends), len(segs), name))
    if not os.path.exists(wave):
        raise BenchError("%s: no waveform written" % name)
    d = np.loadtxt(wave)
    if d.ndim != 2 or d.shape[1] < (5 if copies else 3):
        raise BenchError("%s: waveform file unreadable" % name)
    os.replace(wave, os.path.join(workdir, "%s.txt" % name))
    res = []
    t0 = 0.0
    for k, s in enumerate(segs):
        per = 1 / codes[s["tag"]][2]
        what = "%s, segment %d (%s, %.3f V)" % (name, k, s["tag"], s["v"])
        t_from, t_to = t0 + s["set"], ends[k]
        dut, spread, f_meas, e0 = duty_of(d[:, 0], d[:, 1], s["v"] / 2, t_from, t_to, s["ncyc"], per,
                                          what + " clk_out")
        dph = duty_of(d[:, 0], d[:, 2], vref / 2, e0 - 0.25 * per, t_to, s["ncyc"], per, what + " ph0")[0]
        r = {"duty": dut, "spread": spread, "f": f_meas, "ph0": dph}
        if copies:   # the copies' cycles: the edges that match clk_out's, a few ps apart
            r["duty_a"] = duty_of(d[:, 0], d[:, 3], copies[0] / 2, e0 - COPY_SLACK * per,
                                  t_to + COPY_SLACK * per, s["ncyc"], per, what + " clk_a")[0]
            r["duty_b"] = duty_of(d[:, 0], d[:, 4], copies[1] / 2, e0 - COPY_SLACK * per,
                                  t_to + COPY_SLACK * per, s["ncyc"], per, what + " clk_b")[0]
        res.append(r)
        t0 = t_to
    return res


def main():
    wd = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (wd and header and netlist):
        raise BenchError("run through signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    # the deck as it stands when the bench starts, copied into the run folder: every seed's run
    # reads the copy, so an edit of benches/buffer.sp during a run cannot reach it halfway
    global DECK
    os.makedirs(wd, exist_ok=True)
    shutil.copyfile(DECK, os.path.join(wd, "buffer.sp"))
    DECK = os.path.abspath(os.path.join(wd, "buffer.sp"))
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

    def per(tag):
        return 1 / codes[tag][2]

    def freq_segs(ncyc, tail, check=()):
        segs = [dict(tag=ORDER[0], v=vdd, set=SETTLE_PERIODS * per(ORDER[0]), ncyc=ncyc,
                     tail=tail * per(ORDER[0]))]
        segs += [dict(tag=ORDER[0], v=v, set=VDD_SETTLE, ncyc=ncyc, tail=0.0) for v in check]
        segs += [dict(tag=t, v=vdd, set=SWITCH_PERIODS * per(t), ncyc=ncyc, tail=tail * per(t))
                 for t in ORDER[1:]]
        return segs

    # nominal devices, one transient: the corner's vdd, and the copies at the other supplies
    nd = os.path.join(wd, "nominal")
    dm.write_spiceinit(nd)
    cp = (others + others)[:2] if others else None
    t1 = time.time()
    nres = run_one(nd, 1, header, netlist, codes, vref, freq_segs(NOM_CYCLES, 0.0), mm=0,
                   copies=cp, name="nominal")
    nom = {}
    for t, r in zip(ORDER, nres):
        nom[(t, vdd)] = r["duty"]
        if cp:
            nom[(t, cp[0])] = r["duty_a"]
            nom[(t, cp[1])] = r["duty_b"]
    for v in supplies:
        log("nominal, vdd %.3f V: duty %s %%" % (v, " / ".join("%.3f" % nom[(t, v)] for t, _ in TARGETS)))
    log("nominal, ph0 at vref/2: %s %%" % " / ".join("%.3f" % r["ph0"] for r in nres))
    log("nominal run: largest duty spread between its %d cycles %.4f %% (%.1f s)"
        % (NOM_CYCLES, max(r["spread"] for r in nres), time.time() - t1))

    duty = {t: [] for t, _ in TARGETS}
    ph0 = {t: [] for t, _ in TARGETS}
    fr = {t: [] for t, _ in TARGETS}
    chk = {v: [] for v in others}   # each check seed's duty shift from the corner's vdd, 5.0 GHz
    for n, seed in enumerate(SEEDS):
        t1 = time.time()
        check = others if n < N_CHECK else []
        segs = freq_segs(1, 0.0, check)
        res = run_one(sd, seed, header, netlist, codes, vref, segs)
        r = {}
        for s, x in zip(segs, res):
            r[(s["tag"], s["v"])] = x
        for tag, _ in TARGETS:
            duty[tag].append(r[(tag, vdd)]["duty"])
            ph0[tag].append(r[(tag, vdd)]["ph0"])
            fr[tag].append(r[(tag, vdd)]["f"])
        for v in check:
            chk[v].append(r[(CHECK_TAG, v)]["duty"] - r[(CHECK_TAG, vdd)]["duty"])
        extra = "".join("; %.3f V at 5.0 GHz %.3f %%" % (v, r[(CHECK_TAG, v)]["duty"]) for v in check)
        log("seed %d (%d of %d): duty %s %%%s, %.1f s" % (
            seed, n + 1, len(SEEDS), " / ".join("%.3f" % r[(t, vdd)]["duty"] for t, _ in TARGETS), extra,
            time.time() - t1))
    figs = []
    mean, sig = {}, {}
    for tag, _ in TARGETS:
        d = np.array(duty[tag])
        mean[tag], sig[tag] = float(d.mean()), float(d.std(ddof=1))
        figs += [("duty_mean_%s_pct" % tag, mean[tag]), ("duty_sigma_%s_pct" % tag, sig[tag])]
    # per supply: the corner's measured; the others derived (docstring, step 4)
    per_v = []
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
            m = mean[tag] + nom[(tag, v)] - nom[(tag, vdd)]
            s_ = sig[tag] + sd_v
            lo_v, hi_v = min(lo_v, m - 3 * s_), max(hi_v, m + 3 * s_)
        lo, hi = min(lo, lo_v), max(hi, hi_v)
        per_v += [("duty_lo_%s_pct" % vtag(v), lo_v), ("duty_hi_%s_pct" % vtag(v), hi_v)]
        for tag, _ in TARGETS:
            per_v.append(("duty_nom_%s_%s_pct" % (tag, vtag(v)), nom[(tag, v)]))
        if v != vdd:
            per_v += [("duty_chk_shift_%s_pct" % vtag(v), sh_v), ("duty_chk_sd_%s_pct" % vtag(v), sd_v)]
            log("vdd %.3f V: check seeds' duty shift at 5.0 GHz %.4f %% mean, %.4f %% sigma; nominal "
                "shift %.4f %%" % (v, sh_v, sd_v, nom[(CHECK_TAG, v)] - nom[(CHECK_TAG, vdd)]))
    for tag, _ in TARGETS:
        figs.append(("ph0_duty_mean_%s_pct" % tag, float(np.mean(ph0[tag]))))
    for tag, _ in TARGETS:
        figs.append(("f_nom_%s_ghz" % tag, codes[tag][2] / 1e9))
    for tag, _ in TARGETS:
        figs.append(("f_mean_%s_ghz" % tag, float(np.mean(fr[tag])) / 1e9))
        figs.append(("f_sigma_%s_pct" % tag, 100 * float(np.std(fr[tag], ddof=1) / np.mean(fr[tag]))))
    figs = ([("duty_lo_pct", lo), ("duty_hi_pct", hi)] + figs + per_v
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
