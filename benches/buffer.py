#!/usr/bin/env python3
"""Buffer bench (signoff command bench, one corner a run; rows duty_low and duty_high).

The DCO (spice/dco.sp) drives the output buffer OBUF (spice/obuf.sp) into 20 fF x cscale, at
2.5, 3.75 and 5.0 GHz, each at the codes the loop runs there. The deck is benches/buffer.sp; this
script writes only what it includes (buffer.inc: seed, corner, leaves, mm, the segments of the
run) and reads what it writes.
Supplies: vreg (the ring, the DCO's drivers, OBUF's first stage) from an ideal source held at the
header's vref in every run; vdd (OBUF's stages 2-4, the DCO's second stages, the logic level of
en and the code bits) at the corner's vdd, and also at 0.665, 0.70 and 0.735 V, those of them that
differ from the corner's (design review M4: stage 2 restores vreg's level to vdd).

1. Codes, at the corner, nominal devices, in this run: the DCO deck benches/dco.sp
   (benches/dco_meas.py) with the same load as here (OBUF into 20 fF, 2 fF on ckd), 50 steps a
   cycle, one period after 1.5 of start-up a point. For each target, the codes the loop runs
   there, as the logic sets them (rtl/band_search.sv, rtl/tracker.sv):
     band  band search's result: the highest coarse code still fast at fine KS = 11 (f >= the
           target), found by a secant search over the coarse code at fine 11
     cal   the fine code calibration stores in that band: where the DCO runs at the target, the
           period interpolated (piecewise linear) between fine 11, 37 and 63 (and 0 if needed),
           rounded to the nearest code (the loop dithers between the two codes around it)
     hlo, hhi   the fine codes the tracker holds before it hops a band: the outermost codes of
           its dither at its thresholds, floor(lo) and ceil(hi), with lo and hi the tracker's
           thresholds for the band's offset off (fine LSB a coarse step, from fine 11 of this band
           and the next; learned correction 0): hi = 34 + off/2 held within 53.55..61 and lo =
           29 - off/2 within 2..9.45, so 9 and 54 while off < 39 LSB
   These are the nominal chip's codes; a mismatch seed reads the same codes (a chip's own
   calibration would pick its own, within the same band or the next).
2. Mismatch: the 40 seeds of SEEDS (the same at every corner), each ONE transient of
   benches/buffer.sp with mm = 1, so every device of the DCO and OBUF draws its delvtrand from
   sigvt1/sqrt(nfin) (the deck instantiates the DCO and OBUF first and in the same order as the
   bench's earlier decks, so a seed draws the same chip as before); the nine code points run in
   that transient on the same draw (one chip), in segments, at the corner's vdd:
     5.0 GHz cal from rest (en rises at 20 ps); the cycle read starts at clk_out's first edge
              after SETTLE_PERIODS periods
     (the first N_CHECK seeds) 5.0 GHz cal at each other supply: vdd steps (5 ps RC) right after
              the cycle above; the cycle read starts at the first edge VDD_SETTLE later
     5.0 GHz hlo, hhi, then 3.75 GHz cal, hlo, hhi, then 2.5 GHz cal, hlo, hhi: the codes (and
              vdd back to the corner's) switch right after the previous segment's last edge; the
              cycle read starts at the first edge SWITCH_PERIODS periods of the new code later
   The deck stops the transient at clk_out's crossings and switches as soon as a segment's cycle
   has ended, so no time is run for a slower or faster seed's margin.
   Trap at a fixed step of STEP (2.5 ps: 1/80 of the 5.0 GHz period, 1/160 of 2.5 GHz's).
   Accuracy of a duty (docs/obuf.md, "Fourth bench method"): within 0.04 points of the figure of
   the same cycle at 1/210 of a period at tt and ss (runs N-1, N-2, N-4); at ff (OBUF's edges
   about 5 ps) within 0.1, and the check seeds' shift reads a sigma of about 0.08 % where a finer
   step reads 0.02 % (run N-3; on the safe side).
3. Duty at clk_out: rising and falling crossings of the segment's vdd/2 (linear between steps),
   over whole cycles counted from the segment's first edge of either polarity after its settling,
   each with exactly one opposite edge, all before the segment's end; the summed high time over
   the summed period. The ring node ph0's own duty at vref/2 (it swings 0..vreg) over the cycle
   that starts at its first edge after a quarter period before clk_out's first edge (ph0 leads
   clk_out by OBUF's delay).
   Per code point: mean and sigma (n - 1) over the seeds.
4. The other supplies: nominal devices (mm = 0) in one transient at the nine code points, at the
   corner's vdd (NOM_CYCLES whole cycles a point, their spread printed, which shows the settling
   is long enough), with two more OBUFs on vdd sources of their own at the other two supplies
   driven by an ideal copy of ph0, read over their own NOM_CYCLES cycles in the same segment (the
   same ring: ph0's duty moved by at most 0.004 % between 0.665 and 0.735 V in an earlier bench
   that ran every supply as a transient of its own; the copies reproduced its nominal duty
   within 0.006 points at its step, run D-1, within 0.025 at 2.5 ps). And the first N_CHECK seeds
   at 5.0 GHz cal at each other supply, in the seed's own transient (the same draw; step 2). At
   another supply s and code point p:
     mean(s, p)  = mean over the 40 seeds at the corner's vdd + (nominal(s, p) - nominal(vdd, p))
                   + dc_s
     sigma(s, p) = sigma at the corner's vdd + sd_s
   dc_s: the check seeds' mean shift at 5.0 GHz cal less the copies' nominal shift there. The
   copies hold the DCO at the corner's vdd (only OBUF moves), the check seeds move the whole
   deck's vdd (the code bits' level into the DCO's drivers, ckd's and the dummies' second stages)
   and read their own transient; dc_s carries that share (and the step's) to every code point
   (ff, run DU-1: -0.19 points at 0.665 V; tt and ss within 0.04).
   sd_s: the sample sigma over the N_CHECK seeds of each seed's own duty shift (duty at s minus
   duty at the corner's vdd, 5.0 GHz cal). The sigma of a sum is at most the sum of the sigmas,
   so sigma(s, p) does not understate the spread at s as long as the shift's spread is no larger
   at the other code points than at 5.0 GHz (the shortest period, where a fixed shift of an edge
   moves the duty most). These figures at another supply are derived from the measured figures;
   they are not a 40-seed measurement there.
Figures (stdout, "name = number"; P is a code point TAG_CLS, TAG 2g5, 3g75 or 5g0, CLS cal, hlo
or hhi):
  duty_lo_pct, duty_hi_pct            min over code points and supplies of mean - 3 sigma, max of
                                      mean + 3 sigma (the rows duty_low, duty_high)
  duty_lo_vNNNN_pct, duty_hi_vNNNN_pct   the same at one supply (vNNNN: vdd in mV, v0665 for
                                      0.665 V), the corner's own included
  duty_lo_TAG_pct, duty_hi_TAG_pct    the same at one frequency, over its code points and supplies
  duty_mean_P_pct, duty_sigma_P_pct   per code point, the corner's vdd
  duty_nom_P_vNNNN_pct                nominal duty at each code point and supply
  code_TAG_band, code_P               the codes (coarse; fine of each point)
  code_TAG_cal_frac, code_TAG_offset_lsb   the calibrated fine code before rounding; the band's
                                      offset in fine LSB
  duty_chk_shift_vNNNN_pct, duty_chk_sd_vNNNN_pct   (other supplies) mean and sample sigma of the
                                      check seeds' duty shift from the corner's vdd, 5.0 GHz cal
  duty_chk_dco_vNNNN_pct              dc_s (step 4)
  duty_chk_seeds                      N_CHECK
  ph0_duty_mean_P_pct                 the ring node's own duty at vref/2 (diagnosis)
  f_nom_P_ghz                         the nominal frequency at the code point (interpolated)
  f_mean_TAG_ghz, f_sigma_TAG_pct     the frequency over the seeds at the cal code (at clk_out):
                                      mean, and sigma as a share of the mean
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
CLASSES = ["cal", "hlo", "hhi"]  # a target's code points, in the order its segments run
KS = 11                 # band search's fine code (rtl/lomvar_core.sv: sequencer #(.KS(11)))
# the tracker's thresholds (rtl/tracker.sv, in fine LSB): the outer 15 % of the fine range, or
# the middle of the bands' overlap +- 2.5 LSB for a wide offset, kept 2 LSB inside 0..63
TRK_LOW, TRK_HIGH, TRK_MID, TRK_HYS, TRK_EDGE = 9.45, 53.55, 31.5, 2.5, 2.0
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
NOM_CYCLES = 3          # the nominal run's cycles a code point, their spread printed
COPY_SLACK = 0.1        # periods: the copies' edges (other supplies) come a few ps off clk_out's
CODE_MAX_STEP = 5e-12   # the code search's step cap: OBUF's 10 ps edges aborted ngspice at 8 ps
END_TOL = 0.1e-12       # the deck prints a segment's end (the time point at which it stopped on
                        # the last counted edge) to 6 digits, 0.01 ps near 1 ns: an edge within
                        # a few fs of that point read as past the end (run DU-1, tt, wires = 2,
                        # seed 1117). The next segment's edges come 100 ps or more later
NGSPICE_TIMEOUT = 360   # seconds a seed's transient (nine code points); a hung run is an error
SUPPLIES = (0.665, 0.70, 0.735)   # vdd (V): the supply range's ends and middle, each run
N_CHECK = 8             # seeds run also at 5.0 GHz cal at every other supply (the first of SEEDS)
CHECK_PT = "5g0_cal"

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
def _period_at(pts, k):
    """The period at fine code k (float) from {fine: period} of one band, piecewise linear,
    extrapolated from the nearest pair outside the measured codes."""
    ks = sorted(pts)
    if k <= ks[0]:
        a, b = ks[0], ks[1]
    elif k >= ks[-1]:
        a, b = ks[-2], ks[-1]
    else:
        a = max(x for x in ks if x <= k)
        b = min(x for x in ks if x > k)
    return pts[a] + (k - a) / (b - a) * (pts[b] - pts[a])


def tracker_codes(off):
    """The tracker's thresholds for a band offset of off fine LSB (learned correction 0), as
    rtl/tracker.sv forms them, and the outermost fine codes its dither holds inside them."""
    hi = min(max(TRK_MID + TRK_HYS + off / 2, TRK_HIGH), 63 - TRK_EDGE)
    lo = max(min(TRK_MID - TRK_HYS - off / 2, TRK_LOW), TRK_EDGE)
    return lo, hi, int(math.floor(lo)), int(math.ceil(hi))


def find_codes(workdir, header, netlist):
    """The codes the loop runs at each target, nominal devices (docstring, step 1). Returns
    ({"TAG_CLS": (coarse, fine, f_hz)}, {tag: (band, cal_frac, offset_lsb, lo, hi)}), f_hz the
    frequency interpolated at that code."""
    levels = [os.path.join(HERE, "..", "spice", "dco.sp")]
    known = {}

    def f(c, k, t_guess=150e-12):
        if (c, k) not in known:
            known.update(dm.measure([(c, k)], workdir, header, netlist, levels, load=OBUF_LOAD,
                                    known=dict(known) or None, t_guess=t_guess,
                                    max_step=CODE_MAX_STEP))
        return known[(c, k)]

    # f falls as the code rises (design review R1), and the period is nearly linear in the
    # coarse code: a secant search at fine KS for the highest band still fast (f >= target)
    f0 = f(0, KS)
    f63 = f(63, KS, t_guess=6.0 / f0)   # code 63 runs about 6 times slower (docs/dco.md)
    codes, info = {}, {}
    for tag, ft in TARGETS:
        if f0 < ft:
            band = 0            # band search ends at 0; its check race at 0, 0 flags a failure
            if f(0, 0) < ft:
                raise BenchError("%s: target %.3f GHz above the DCO's range (%.3f GHz at code 0, 0)"
                                 % (tag, ft / 1e9, f(0, 0) / 1e9))
        elif f63 >= ft:
            band = 63           # its check race at 63, 63 flags a failure if still fast
            if f(63, 63) > ft:
                raise BenchError("%s: target %.3f GHz below the DCO's range (%.3f GHz at code 63, 63)"
                                 % (tag, ft / 1e9, f(63, 63) / 1e9))
        else:
            for _ in range(12):
                lo = max(c for (c, k) in known if k == KS and known[(c, k)] >= ft)
                hi = min(c for (c, k) in known if k == KS and known[(c, k)] < ft)
                if hi - lo <= 1:
                    break
                tl, th = 1 / known[(lo, KS)], 1 / known[(hi, KS)]
                mid = lo + (1 / ft - tl) / (th - tl) * (hi - lo)
                mid = min(hi - 1, max(lo + 1, int(round(mid))))
                f(mid, KS)
            else:
                raise BenchError("%s: the band search did not settle" % tag)
            band = lo
        # the lock code in the band: the period between fine 11, 37 and 63 (0 as well for band 0
        # below its fine KS)
        pts = {k: 1 / f(band, k) for k in (KS, 37, 63)}
        if f(band, KS) < ft:
            pts[0] = 1 / f(band, 0)
        if 1 / ft > pts[63]:
            raise BenchError("%s: %.3f GHz below band %d's fine range (%.3f GHz at fine 63): the "
                             "bands do not overlap there" % (tag, ft / 1e9, band, f(band, 63) / 1e9))
        ks = sorted(pts)
        kcal = None
        for a, b in zip(ks[:-1], ks[1:]):
            if pts[a] <= 1 / ft <= pts[b]:
                kcal = a + (1 / ft - pts[a]) / (pts[b] - pts[a]) * (b - a)
        if kcal is None:
            raise BenchError("%s: no fine code of band %d gives %.3f GHz" % (tag, band, ft / 1e9))
        # the band's offset in fine LSB: one coarse step at fine KS over the fine step there
        nb = band + 1 if band < 63 else band - 1
        lsb = (pts[37] - pts[KS]) / (37 - KS)
        off = abs(1 / f(nb, KS) - pts[KS]) / lsb
        tlo, thi, klo, khi = tracker_codes(off)
        info[tag] = (band, kcal, off, tlo, thi)
        for cls, k in zip(CLASSES, (int(round(kcal)), klo, khi)):
            codes["%s_%s" % (tag, cls)] = (band, k, 1 / _period_at(pts, k))
    log("code search: %d DCO points" % len(known))
    return codes, info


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
        t_from, t_to = t0 + s["set"], ends[k] + END_TOL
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
        t0 = ends[k]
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
    others = [v for v in SUPPLIES if abs(v - vdd) > 1e-6]
    if len(others) != 2:
        raise BenchError("the corner's vdd %.3f V: two other supplies expected of %s" % (vdd, SUPPLIES))
    supplies = [vdd] + others
    t_start = time.time()
    codes, info = find_codes(os.path.join(wd, "codes"), header, netlist)
    for tag, _ in TARGETS:
        band, kcal, off, tlo, thi = info[tag]
        log("%s: band %d, calibrated fine %.2f, offset %.1f LSB, tracker thresholds %.2f and %.2f; "
            "fine codes %s" % (tag, band, kcal, off, tlo, thi, " / ".join(
                "%s %d (%.4f GHz)" % (cls, codes[tag + "_" + cls][1], codes[tag + "_" + cls][2] / 1e9)
                for cls in CLASSES)))
    log("codes found in %.0f s" % (time.time() - t_start))
    points = ["%s_%s" % (t, c) for t in ORDER for c in CLASSES]   # the segments' order
    sd = os.path.join(wd, "seeds")
    dm.write_spiceinit(sd)
    cpu0 = os.times().children_user + os.times().children_system
    log("code search took %.0f s of ngspice time" % cpu0)

    def per(pt):
        return 1 / codes[pt][2]

    def point_segs(ncyc, check=()):
        segs = [dict(tag=points[0], v=vdd, set=SETTLE_PERIODS * per(points[0]), ncyc=ncyc, tail=0.0)]
        segs += [dict(tag=points[0], v=v, set=VDD_SETTLE, ncyc=ncyc, tail=0.0) for v in check]
        segs += [dict(tag=pt, v=vdd, set=max(SWITCH_PERIODS * per(pt), VDD_SETTLE if check else 0.0),
                      ncyc=ncyc, tail=0.0) for pt in points[1:]]
        return segs

    # nominal devices, one transient: the corner's vdd, and the copies at the other supplies
    nd = os.path.join(wd, "nominal")
    dm.write_spiceinit(nd)
    t1 = time.time()
    segs = point_segs(NOM_CYCLES)
    # the run stops at clk_out's last counted edge; the copies' edges come up to COPY_SLACK of a
    # period later (the one on the lower supply lags: run DU-3, tt, doubled wires, 2.5 GHz), so
    # the last segment runs on that long
    segs[-1]["tail"] = COPY_SLACK * per(points[-1])
    nres = run_one(nd, 1, header, netlist, codes, vref, segs, mm=0, copies=others, name="nominal")
    nom, nph0 = {}, {}
    for s_, r in zip(segs, nres):
        nom[(s_["tag"], vdd)] = r["duty"]
        nom[(s_["tag"], others[0])] = r["duty_a"]
        nom[(s_["tag"], others[1])] = r["duty_b"]
        nph0[s_["tag"]] = r["ph0"]
    for v in supplies:
        log("nominal, vdd %.3f V: duty %s %%" % (v, " / ".join("%.3f" % nom[(pt, v)] for pt in points)))
    log("nominal run: largest duty spread between its %d cycles %.4f %% (%.1f s)"
        % (NOM_CYCLES, max(r["spread"] for r in nres), time.time() - t1))

    duty = {pt: [] for pt in points}
    ph0 = {pt: [] for pt in points}
    fr = {pt: [] for pt in points}
    chk = {v: [] for v in others}   # each check seed's duty shift from the corner's vdd, 5.0 GHz cal
    for n, seed in enumerate(SEEDS):
        t1 = time.time()
        check = others if n < N_CHECK else []
        segs = point_segs(1, check)
        res = run_one(sd, seed, header, netlist, codes, vref, segs)
        r = {}
        for s_, x in zip(segs, res):
            r[(s_["tag"], s_["v"])] = x
        for pt in points:
            duty[pt].append(r[(pt, vdd)]["duty"])
            ph0[pt].append(r[(pt, vdd)]["ph0"])
            fr[pt].append(r[(pt, vdd)]["f"])
        for v in check:
            chk[v].append(r[(CHECK_PT, v)]["duty"] - r[(CHECK_PT, vdd)]["duty"])
        extra = "".join("; %.3f V at 5.0 GHz cal %.3f %%" % (v, r[(CHECK_PT, v)]["duty"]) for v in check)
        log("seed %d (%d of %d): duty %s %%%s, %.1f s" % (
            seed, n + 1, len(SEEDS), " / ".join("%.3f" % r[(pt, vdd)]["duty"] for pt in points), extra,
            time.time() - t1))
    figs = []
    mean, sig = {}, {}
    for pt in points:
        d = np.array(duty[pt])
        mean[pt], sig[pt] = float(d.mean()), float(d.std(ddof=1))
        figs += [("duty_mean_%s_pct" % pt, mean[pt]), ("duty_sigma_%s_pct" % pt, sig[pt])]
    # per supply and code point: the corner's measured; the others derived (docstring, step 4)
    per_v, per_f = [], []
    lo, hi = math.inf, -math.inf
    lo_f = {t: math.inf for t, _ in TARGETS}
    hi_f = {t: -math.inf for t, _ in TARGETS}
    where_lo = where_hi = None
    for v in supplies:
        sd_v, sh_v = 0.0, None
        if v != vdd:
            if len(chk[v]) != N_CHECK:
                raise BenchError("%d check seeds at %.3f V, %d expected" % (len(chk[v]), v, N_CHECK))
            sd_v = float(np.std(chk[v], ddof=1))
            sh_v = float(np.mean(chk[v]))
        # the copies hold the DCO at the corner's vdd, the check seeds run the whole deck at v:
        # their mean shift less the copy's at the check point (the DCO's own share of the
        # supply's effect, and the step's) moves every code point's mean (docstring, step 4)
        dc_v = 0.0 if v == vdd else sh_v - (nom[(CHECK_PT, v)] - nom[(CHECK_PT, vdd)])
        lo_v, hi_v = math.inf, -math.inf
        for pt in points:
            m = mean[pt] + nom[(pt, v)] - nom[(pt, vdd)] + dc_v
            s_ = sig[pt] + sd_v
            t = pt.split("_")[0]
            if m - 3 * s_ < lo:
                where_lo = (pt, v)
            if m + 3 * s_ > hi:
                where_hi = (pt, v)
            lo_v, hi_v = min(lo_v, m - 3 * s_), max(hi_v, m + 3 * s_)
            lo, hi = min(lo, m - 3 * s_), max(hi, m + 3 * s_)
            lo_f[t], hi_f[t] = min(lo_f[t], m - 3 * s_), max(hi_f[t], m + 3 * s_)
        per_v += [("duty_lo_%s_pct" % vtag(v), lo_v), ("duty_hi_%s_pct" % vtag(v), hi_v)]
        for pt in points:
            per_v.append(("duty_nom_%s_%s_pct" % (pt, vtag(v)), nom[(pt, v)]))
        if v != vdd:
            per_v += [("duty_chk_shift_%s_pct" % vtag(v), sh_v), ("duty_chk_sd_%s_pct" % vtag(v), sd_v),
                      ("duty_chk_dco_%s_pct" % vtag(v), dc_v)]
            log("vdd %.3f V: check seeds' duty shift at 5.0 GHz cal %.4f %% mean, %.4f %% sigma; nominal "
                "shift %.4f %%" % (v, sh_v, sd_v, nom[(CHECK_PT, v)] - nom[(CHECK_PT, vdd)]))
    for t, _ in TARGETS:
        per_f += [("duty_lo_%s_pct" % t, lo_f[t]), ("duty_hi_%s_pct" % t, hi_f[t])]
    log("least mean - 3 sigma %.3f %% at %s, %.3f V; largest mean + 3 sigma %.3f %% at %s, %.3f V"
        % (lo, where_lo[0], where_lo[1], hi, where_hi[0], where_hi[1]))
    for t, _ in TARGETS:
        band, kcal, off, _, _ = info[t]
        figs += [("code_%s_band" % t, band), ("code_%s_cal_frac" % t, kcal), ("code_%s_offset_lsb" % t, off)]
        figs += [("code_%s_%s" % (t, c), codes["%s_%s" % (t, c)][1]) for c in CLASSES]
    for pt in points:
        figs.append(("ph0_duty_mean_%s_pct" % pt, float(np.mean(ph0[pt]))))
    for pt in points:
        figs.append(("f_nom_%s_ghz" % pt, codes[pt][2] / 1e9))
    for t, _ in TARGETS:
        pt = t + "_cal"
        figs.append(("f_mean_%s_ghz" % t, float(np.mean(fr[pt])) / 1e9))
        figs.append(("f_sigma_%s_pct" % t, 100 * float(np.std(fr[pt], ddof=1) / np.mean(fr[pt]))))
    figs = ([("duty_lo_pct", lo), ("duty_hi_pct", hi)] + per_f + figs + per_v
            + [("duty_seeds", len(SEEDS)), ("duty_chk_seeds", N_CHECK)])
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
