"""Block measurements for the loop model (bench `model`, benches/model.py).

Each measurement is a plain deck in benches/ (model_dco.sp, model_tdc.sp, model_div.sp,
model_retime.sp) that .includes a parameter file written here (model_<what>.inc: the corner's
header and leaf netlist, the level files, the point's parameters). The deck is copied into its
run folder beside its parameter file, so `cd RUN && ngspice -b model_<what>.sp` reruns it as it
stands (for the DCO, the folder keeps the last point's file; each point's file stays as
pts/<point>.inc). Any ngspice error, abort or failed measurement raises MeasError.
"""
import math
import os
import re
import shutil
import subprocess

import numpy as np

import dco_meas as dm  # noqa: E402  (beside this file)
import tdc_meas as tm  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
NGSPICE_TIMEOUT = 1200   # seconds for one deck; a hung run is an error


class MeasError(RuntimeError):
    pass


# The corner-header helpers are dco_meas's; their errors are raised as this module's.
text_of = dm.text_of


def header_value(header, name):
    try:
        return dm.header_value(header, name)
    except dm.DcoMeasError as e:
        raise MeasError(str(e)) from None


def header_moved(header, temp=None, vdd=None):
    """The corner's header with its temperature or supply moved (drift conditions)."""
    try:
        return dm.header_with(header, temp, vdd)
    except dm.DcoMeasError as e:
        raise MeasError(str(e)) from None


def prepare(rundir, deck):
    """Run folder with .spiceinit (one thread, BSIM-CMG) and a copy of the committed deck."""
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write("osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % PDK)
    shutil.copy(os.path.join(HERE, deck), os.path.join(rundir, deck))


def includes(header, netlist, levels):
    out = ['.include "%s"' % os.path.abspath(header), '.include "%s"' % os.path.abspath(netlist)]
    out += ['.include "%s"' % os.path.join(ROOT, "spice", lv) for lv in levels]
    return "\n".join(out) + "\n"


_ABORT = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|doanalyses|fatal")
_ERROR = re.compile(r"(?i)(^|\W)(error|no such vector|can't find|unknown model|undefined|"
                    r"singular matrix)")


def run_deck(rundir, deck, logname):
    """Runs `ngspice -b deck` in rundir. Returns (log text, {name: value} of `name = value`
    lines). Raises MeasError('aborted ...') on an aborted transient, MeasError('measure ...') on
    a failed .meas, MeasError on any other error line or a non-zero exit."""
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasError("ngspice timed out on %s in %s" % (deck, rundir))
    log = p.stdout + "\n" + p.stderr
    with open(os.path.join(rundir, logname), "w") as f:
        f.write(log)
    lines = log.splitlines()
    for ln in lines:
        if _ABORT.search(ln):
            raise MeasError("aborted: %s (%s)" % (ln.strip(), os.path.join(rundir, logname)))
    for ln in lines:
        if "failed" in ln.lower() and ("meas" in ln.lower() or ln.strip().endswith("failed!")):
            raise MeasError("measure failed: %s (%s)" % (ln.strip(), os.path.join(rundir, logname)))
    for ln in lines:
        if ln.lstrip().lower().startswith("warning"):
            continue
        if _ERROR.search(ln):
            raise MeasError("ngspice error: %s (%s)" % (ln.strip(), os.path.join(rundir, logname)))
    if p.returncode != 0:
        raise MeasError("ngspice exit %d on %s (%s)" % (p.returncode, deck, rundir))
    vals = {}
    for ln in lines:
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)", ln)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                if m.group(2).lower() == "failed":
                    raise MeasError("measure %s failed (%s)" % (m.group(1), rundir))
    return log, vals


# ---------------------------------------------------------------------------------------------
# DCO: f(coarse, fine), one run of benches/model_dco.sp a point

DCO_SPC = 50          # steps a cycle (trap): the house rule for frequency
DCO_SETTLE = 1.0      # periods before the measured window (the first period is within 0.04 %)
DCO_NCYC = 1          # periods averaged (cycle-to-cycle spread of the numerics about 0.01 %, 0.07
                      # of a fine step near 5 GHz at tt: one period serves, at 2.7 periods a run)

# Numerical variants, in order, for a run that ngspice aborts: trap and the circuit stay; the
# solver's aids and a finer step move (as in benches/dco_meas.py).
DCO_VARIANTS = [
    {"opts": "rshunt=1e12", "spc": 50},
    {"opts": "rshunt=1e12 gmin=1e-15", "spc": 64},
    {"opts": "rshunt=1e12", "spc": 80},
    {"opts": "rshunt=1e9 gmin=1e-14", "spc": 100},
    {"opts": "rshunt=1e12 gmin=1e-15", "spc": 160},
]


def _estimate(c, fi, done, base):
    """Expected period of (c, fi) from points measured before at the same condition (done:
    {(c, fi): period}), or the same point at the corner's own condition (base)."""
    if (c, fi) in done:
        return done[(c, fi)]
    at_c = [k for k in done if k[0] == c]
    if at_c:
        k0 = min(at_c, key=lambda k: abs(k[1] - fi))
        both = [k[0] for k in done if k[1] == fi and (k[0], k0[1]) in done]
        if both:
            cb = min(both, key=lambda x: abs(x - c))
            return done[k0] * done[(cb, fi)] / done[(cb, k0[1])]
        return done[k0] * (1 + 0.004 * (fi - k0[1]))
    if base and (c, fi) in base:
        return base[(c, fi)]
    row = sorted((k[0] for k in done if k[1] == fi), key=lambda x: abs(x - c))
    if len(row) >= 2:
        a, b = row[0], row[1]
        return done[(a, fi)] + (done[(a, fi)] - done[(b, fi)]) * (c - a) / (a - b)
    if row:
        return done[(row[0], fi)] * (1 + 0.1 * (c - row[0]))
    return None


DCO_SWITCH = 0.5      # periods from a fine-code change to the window's earliest start (a
                      # schedule of several codes; the bench runs one a point: _run_of)
DCO_EDGE = 10e-12     # the code bits' edge at a segment's start
DCO_RUNS = [0]        # ngspice runs of the DCO deck so far (the bench prints the count)


def _code_sources(vdd, sched):
    """The code sources for a schedule [(t_start_s, coarse, fine)]: DC for one segment, else a
    PWL at vdd or 0 moving over DCO_EDGE at each segment's start."""
    def level(bit_of):
        vals = [vdd if bit_of(c, fi) else 0.0 for _, c, fi in sched]
        if all(v == vals[0] for v in vals):
            return "%g" % vals[0]
        pts = ["0 %g" % vals[0]]
        for (t, _, _), v0, v1 in zip(sched[1:], vals, vals[1:]):
            if v1 != v0:
                pts.append("%.6e %g %.6e %g" % (t, v0, t + DCO_EDGE, v1))
        return "pwl(%s)" % " ".join(pts)
    out = ["Vc%d c%d 0 %s" % (k, k, level(lambda c, fi, k=k: (c >> k) & 1)) for k in range(6)]
    out += ["Vf%d f%d 0 %s" % (i, i, level(lambda c, fi, i=i: fi > i)) for i in range(63)]
    return "\n".join(out) + "\n"


def _read_wave(path):
    """dco_wave.txt: t, ph0 and i(vreg) (wrdata's (x, y) column pairs)."""
    if not os.path.exists(path):
        raise MeasError("%s was not written" % path)
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < 4:
        raise MeasError("%s: want 2 (x, y) column pairs" % path)
    return d[:, 0], d[:, 1], d[:, 3]


def _window(t, v, i, vhalf, t0, ncyc):
    """(ta, tb, mean current) of ncyc cycles of v (ph0) from its second mid-rail crossing after t0
    (either way) to the crossing 2 ncyc later, as the deck's .meas reads them (benches/model_dco.sp
    says why the second); None if the run ends first."""
    b = v > vhalf
    idx = np.nonzero(b[:-1] != b[1:])[0]
    tc = t[idx] + (vhalf - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])
    tc = tc[tc > t0]
    if len(tc) < 2 * ncyc + 2:
        return None
    ta, tb = tc[1], tc[1 + 2 * ncyc]
    grid = np.concatenate(([ta], t[(t > ta) & (t < tb)], [tb]))
    ig = np.interp(grid, t, i)
    return ta, tb, float(np.sum(0.5 * (ig[1:] + ig[:-1]) * np.diff(grid)) / (tb - ta))


def _run_of(c, fi):
    """The run a point goes to: its own. A run of several codes (the fine code stepped within
    one coarse code, each later point half a period after its step) read coarse 17 fine 16-56
    0.09-0.15 % slow and coarse 21 fine 63 0.40 % slow at tt against one run a point, the same
    at vreg + 1 %, and an offset that stays after the first step: the step's disturbance moves
    something that does not recover within the run (most likely the floating nets of the
    switched-off coarse units), so each point starts from rest with those nets at vxoff."""
    return (c, fi)


def dco_measure(points, rundir, header, netlist, vxoff, base=None, t_guess=120e-12, log=None,
                vreg=None, currents=None):
    """{(coarse, fine): f_hz} for each point, at the condition of `header` (a path) and the DCO's
    supply vreg (V; None: the header's vref).
    vxoff: the switched-off coarse units' nets' start (V), their settled voltage (dco_settle).
    base: {(c, fi): f_hz} measured at another condition, used only for the expected periods.
    currents: a dict that takes each point's mean current from vreg (A), if given.
    The points go to runs by _run_of (one a point); a run of several steps through them (the
    first from rest after DCO_SETTLE periods, each later one DCO_SWITCH periods after its
    change; each window DCO_NCYC periods)."""
    prepare(rundir, "model_dco.sp")
    os.makedirs(os.path.join(rundir, "pts"), exist_ok=True)
    if vreg is None:
        vreg = header_value(header, "vref")
    vdd = header_value(header, "vdd")
    inc_head = includes(header, netlist, ["dco.sp"]) + ".param vregv=%.6f\n" % vreg
    basep = {k: 1.0 / v for k, v in (base or {}).items()}
    done, out = {}, {}
    var0 = 0
    groups = {}   # run -> its points, in the order given (dicts keep their insertion order)
    for (c, fi) in points:
        seg = groups.setdefault(_run_of(c, fi), [])
        if (c, fi) not in seg:
            seg.append((c, fi))
    wave = os.path.join(rundir, "dco_wave.txt")
    for seg in groups.values():
        est = {}
        for (c, fi) in seg:
            known = dict(done)
            known.update(est)
            est[(c, fi)] = _estimate(c, fi, known, basep) or t_guess
        var = var0
        name = "_".join("c%02d_f%02d" % p for p in seg)
        for attempt in range(10):
            v = DCO_VARIANTS[var]
            step = min(est.values()) / max(DCO_SPC, v["spc"])
            # the schedule: each segment's window (ph0's, as the deck's .meas reads it) starts
            # within a period of its settling time (its second crossing); the next code comes 5 % of a period
            # after the window's latest end (a window from any of the six edge trains, within a
            # sixth, read 0,63 0.12 % fast at tt: the first cycle after a 0 -> 63 step had not
            # settled)
            sched, t = [], 0.0
            for j, (c, fi) in enumerate(seg):
                lead = (DCO_SETTLE if j == 0 else DCO_SWITCH) * est[(c, fi)]
                sched.append((t, c, fi))
                t += (lead + (DCO_NCYC + 1.0) * est[(c, fi)]) * 1.05 + (DCO_EDGE if j else 0.0)
            tstop = t
            tmeas = DCO_SETTLE * est[seg[0]]
            inc = (inc_head + ".param coarse=%d fine=%d vxoff=%.5f settle=0 trest=0\n" % (seg[0] + (vxoff,))
                   + _code_sources(vdd, sched)
                   + ".param tstep=%.5e tstop=%.5e tmeas=%.5e ncyc=%d\n" % (step, tstop, tmeas, DCO_NCYC)
                   + ".options method=trap %s\n" % v["opts"])
            with open(os.path.join(rundir, "model_dco.inc"), "w") as f:
                f.write(inc)
            with open(os.path.join(rundir, "pts", name + ".inc"), "w") as f:
                f.write(inc)
            if os.path.exists(wave):
                os.remove(wave)
            DCO_RUNS[0] += 1
            try:
                _, m = run_deck(rundir, "model_dco.sp", "pts/%s.log" % name)
            except MeasError as e:
                if str(e).startswith("aborted") and var + 1 < len(DCO_VARIANTS):
                    var += 1
                    continue
                if str(e).startswith("measure"):   # fewer cycles than expected: slower
                    est = {k: x * 1.8 for k, x in est.items()}
                    continue
                raise
            tw, ph0, iw = _read_wave(wave)
            if tw[-1] < tstop - 0.5 * step:
                raise MeasError("DCO run %s ended at %.1f ps of %.1f (%s)" % (name, tw[-1] * 1e12, tstop * 1e12, rundir))
            res, again = {}, False
            for j, (t0, c, fi) in enumerate(sched):
                lead = (DCO_SETTLE if j == 0 else DCO_SWITCH) * est[(c, fi)]
                t_end = sched[j + 1][0] if j + 1 < len(sched) else tstop
                w = _window(tw, ph0, iw, vreg / 2, t0 + (DCO_EDGE if j else 0.0) + lead, DCO_NCYC)
                if j == 0:
                    w0 = w
                if w is None or w[1] > t_end:   # the window ran past its segment: slower than expected
                    est[(c, fi)] *= 1.8 if w is None else max(1.1, (w[1] - w[0]) / DCO_NCYC / est[(c, fi)] * 1.1)
                    again = True
                    continue
                tper, ireg = (w[1] - w[0]) / DCO_NCYC, -w[2]
                if j == 0 and "tper" in m and "ireg" in m:
                    # the first segment as the deck's own .meas read it (one run a point: the
                    # earlier bench's figures to the digit; the script's trapezoid over the
                    # written points read the current 0.4 % low at tt, 4 % on its vreg slope)
                    tper, ireg = m["tper"], m["ireg"]
                if not tper > 0:
                    raise MeasError("DCO point (%d, %d): period %g" % (c, fi, tper))
                res[(c, fi)] = (tper, ireg)
                if step > tper / 45.0:   # under 45 steps a cycle: again at its period
                    est[(c, fi)] = tper
                    again = True
            # the first segment's window as the deck's own .meas read it, against the script's
            if not again and "tper" in m and abs(m["tper"] - (w0[1] - w0[0]) / DCO_NCYC) > 1e-3 * m["tper"]:
                raise MeasError("DCO run %s: the deck's period %.4g s and the script's %.4g s differ (%s)"
                                % (name, m["tper"], (w0[1] - w0[0]) / DCO_NCYC, rundir))
            if again:
                continue
            break
        else:
            raise MeasError("DCO run %s: no settled measurement in 10 runs" % name)
        if DCO_VARIANTS[var]["spc"] == DCO_SPC:
            var0 = var
        for (c, fi) in seg:
            tper, ireg = res[(c, fi)]
            done[(c, fi)] = tper
            out[(c, fi)] = 1.0 / tper
            if currents is not None:
                if not ireg > 0:
                    raise MeasError("DCO point (%d, %d): no current from vreg measured (%s)" % (c, fi, rundir))
                currents[(c, fi)] = ireg
            if log:
                log("  dco (%2d, %2d): %.5f GHz" % (c, fi, 1e-9 / tper))
    return out


# The switched-off coarse units' nets: one settling run of the same deck a condition, at coarse 32
# fine 0 (bits 0-4 off: 31 units, 11/10/10 on ph0/ph1/ph2; 1.4 GHz at ss, the cheapest code with
# off units on every node at a mid-range frequency) from 0 V for SETTLE_S. At ss, 125 C, the nets
# reach 0.061-0.064 V by 30 ns and 0.062-0.065 V by 39 ns, where a few mV more move the period by
# under 0.005 ps; a faster code settles them a few mV lower (0.058 V at coarse 0), as little. When
# cold they charge far slower (0.026 V at 30 ns at tt, 25 C, still rising), but there every value
# from 0 to 0.1 V moves the period by 0.012 % (coarse 8, fine 17, tt), and 0.026 V against any
# settled value from 0.05 to 0.1 V by at most 0.005 %: the run's value stands for the settled one.
SETTLE_S = 30e-9
SETTLE_CODE = (32, 0)


def dco_settle(rundir, header, netlist, log=None, vreg=None):
    """The settled voltage of the switched-off coarse units' nets at the condition of `header`:
    {"vxoff": mean of the three nodes' (V), "vx_ph0", "vx_ph1", "vx_ph2", "tper" (the settled
    period at SETTLE_CODE), "tper_rest" (the same run's period from DCO_SETTLE periods after the
    start, where a point from rest is measured, at the same step)}."""
    c, fi = SETTLE_CODE
    # the code's period from one short point sets the step
    if vreg is None:
        vreg = header_value(header, "vref")
    f0 = dco_measure([SETTLE_CODE], os.path.join(rundir, "rest"), header, netlist, 0.0, vreg=vreg)
    est = 1.0 / f0[SETTLE_CODE]
    prepare(rundir, "model_dco.sp")
    inc_head = includes(header, netlist, ["dco.sp"]) + ".param vregv=%.6f\n" % vreg
    for var, v in enumerate(DCO_VARIANTS):
        step = est / max(DCO_SPC, v["spc"])
        tstop = SETTLE_S + 2.1 * est * 1.05
        inc = (inc_head + ".param coarse=%d fine=%d vxoff=0 settle=1 trest=%.5e\n" % (c, fi, DCO_SETTLE * est)
               + _code_sources(header_value(header, "vdd"), [(0.0, c, fi)])
               + ".param tstep=%.5e tstop=%.5e tmeas=%.5e ncyc=1\n" % (step, tstop, SETTLE_S)
               + ".options method=trap %s\n" % v["opts"])
        with open(os.path.join(rundir, "model_dco.inc"), "w") as f:
            f.write(inc)
        try:
            _, m = run_deck(rundir, "model_dco.sp", "settle.log")
        except MeasError as e:
            if str(e).startswith("aborted") and var + 1 < len(DCO_VARIANTS):
                continue
            raise
        break
    keys = ("tper", "tper_rest", "vx_ph0", "vx_ph1", "vx_ph2")
    for k in keys:
        if k not in m:
            raise MeasError("DCO settling run: %s not measured (%s)" % (k, rundir))
    r = {k: m[k] for k in keys}
    r["vxoff"] = (r["vx_ph0"] + r["vx_ph1"] + r["vx_ph2"]) / 3.0
    if not 0.0 <= r["vxoff"] < 0.3:
        raise MeasError("DCO settling run: the off units' nets at %.4f V (%s)" % (r["vxoff"], rundir))
    if log:
        log("  dco settling run (%d, %d), %.0f ns: off units' nets %.4f %.4f %.4f V; period %.3f ps "
            "(from rest %.3f ps)" % (c, fi, SETTLE_S * 1e9, r["vx_ph0"], r["vx_ph1"], r["vx_ph2"],
                                      r["tper"] * 1e12, r["tper_rest"] * 1e12))
    return r


# ---------------------------------------------------------------------------------------------
# TDC: q(dt) over the whole reference period, one run of benches/model_tdc.sp

TREF_PS = 4000.0
N_BITS = 16
EDGE_PS = tm.EDGE_PS   # 10-90 % edge of start and stop (the TDC bench's)
OFS_PS = tm.OFS_PS     # keeps PWL corners off round times (the TDC bench's)


def tdc_tau_guess(corner):
    """The stage delay from the corner's sizing table (1-fin stage, flops' clock low), only to
    lay out the sweep; 10.8 ps (the slowest corner's) if there is no table for the corner."""
    tau = 10.8
    path = os.path.join(HERE, "tables", "tdc_dly_%s.csv" % corner)
    if os.path.exists(path):
        for line in open(path).read().splitlines()[1:]:
            c, nf, cl, ck, tf, tr = line.split(",")
            if nf == "1" and float(cl) == 0 and ck == "0":
                tau = 0.5 * (float(tf) + float(tr))
    return tau


def tdc_plan(tau):
    """Phases: rising window (stop minus start rising) and falling window (stop minus start
    falling). Where the code moves, +-(8 tau + 4 ps): 2 ps steps over the middle +-(4 tau + 2 ps),
    where a locked loop's samples fall, 4 ps steps over the rest (2 ps throughout where the span
    is +-48 ps or less, ff, so the table keeps over 100 rows); one saturated read 8 ps beyond
    each end; the rest of the period every 500 ps (the reference steady low or high). A 2 ps
    sweep over the whole +-150 ps would take three times the run (the budget is 15 minutes a
    corner for every measurement and the model), and past the span the code stays saturated."""
    w1 = 2 * math.ceil((4.0 * tau + 2.0) / 2.0)
    w = w1 + 4 * math.ceil((8.0 * tau + 4.0 - w1) / 4.0)
    if w <= 48:
        w1 = w = 2 * math.ceil((8.0 * tau + 4.0) / 2.0)
    win = [float(p) for p in range(-w1, w1 + 1, 2)]
    win += [s * float(p) for s in (-1, 1) for p in range(w1 + 4, w + 1, 4)]
    win += [-(w + 8.0), w + 8.0]
    win = sorted(set(win))
    rest_low = [-1500.0, -1000.0, -500.0]     # reference low: dt in -2000..0
    rest_high = [500.0, 1000.0, 1500.0]       # reference high: dt in 0..2000
    return win, win, rest_low, rest_high


_pwl = tm.pwl_edges       # the TDC bench's PWL writer (same EDGE_PS and OFS_PS)


def tdc_schedule(tau, rise, fall, rest_low, rest_high):
    """Lays out start and stop. Returns (start_edges, stop_edges, reads, t_end); a read is
    (dt_ps, time of its stop edge, read time) in ps.

    q is latched from the flops' decision after a stop edge until the clock path (input buffer,
    8 replica stages, clock buffer: 65 ps at ff, 93 at tt, 140 at ss) brings the next stop edge
    to the flops; each read is taken rd after its own stop edge (or 20 ps after the next, if
    that came first). At tt every output sat within 10 % of a rail 150-180 ps after its stop
    edge; a read before that is taken at mid-rail (and counted)."""
    rd = 12.0 * tau + 110.0       # a resolved read: 196 ps at tt
    sw = 100.0                    # stop high: the flops evaluate while their clock is high
    # stop edge to the next: the flops' clock low for 150 ps or more. With 52 ps (a 152 ps gap)
    # the transfer's tau read 4 % (tt) and 6.5 % (ss) under the lines' own; with 106 ps, 2 % at
    # tt; benches/tdc_meas.py (stop high 250 ps, reads 350 ps after) read the lines' tau
    gap = max(sw + 150.0, rd + 10.0)
    settle = 17.0 * tau + 50.0    # the lines settle (or clear) after a start edge
    start, stop, rd_list = [], [], []
    t = 200.0
    # two warm-up pulses, not read
    for _ in range(2):
        start += [(t, 1), (t + settle + 100, 0)]
        stop += [(t, 1), (t + sw, 0)]
        t += 2 * settle + 200
    # each start pulse: a rising-window read at ph and a falling-window read at x (the same
    # phase: the pulse's high time is then the gap or the settling, whichever is longer)
    rs, fs = sorted(rise), sorted(fall)
    n = max(len(rs), len(fs))
    for i in range(n):
        ph = rs[i] if i < len(rs) else None
        x = fs[i] if i < len(fs) else None
        t0 = t + max(0.0, -(ph if ph is not None else 0.0)) + 10.0
        hi = settle - min(x, 0.0) if x is not None else settle
        if ph is not None:
            hi = max(hi, ph + 8.0 * tau + 60.0)          # the flops have sampled before start falls
            if x is not None:
                hi = max(hi, ph + gap - x)
        start += [(t0, 1), (t0 + hi, 0)]
        t_next = t0 + hi + settle
        if ph is not None:
            s1 = t0 + ph
            stop += [(s1, 1), (s1 + sw, 0)]
            rd_list.append((ph, s1))
            t_next = max(t_next, s1 + gap)
        if x is not None:
            s2 = t0 + hi + x
            stop += [(s2, 1), (s2 + sw, 0)]
            dt = TREF_PS / 2 + x if x < 0 else x - TREF_PS / 2
            rd_list.append((dt, s2))
            t_next = max(t_next, s2 + gap)
        t = t_next
    # the reference held low: several stop edges
    t += 10.0
    for dt in rest_low:
        stop += [(t, 1), (t + sw, 0)]
        rd_list.append((dt, t))
        t += gap
    # the reference held high
    start += [(t, 1)]
    t += settle
    for dt in rest_high:
        stop += [(t, 1), (t + sw, 0)]
        rd_list.append((dt, t))
        t += gap
    t_end = t + rd
    start += [(t_end - 50.0, 0)]
    stop.sort()
    rises = sorted(ts for ts, lv in stop if lv == 1)
    reads = []
    for dt, ts in rd_list:
        later = [r for r in rises if r > ts]
        tr = ts + rd if not later else min(ts + rd, later[0] + 20.0)
        reads.append((dt, ts, tr))
    return start, stop, reads, t_end + 10.0


def _crossings(t, v, level, rising):
    b = v > level
    idx = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def tdc_measure(rundir, header, netlist, tau_guess, log=None):
    """Returns {'rows': [(dt_ps, q, clean)], 'tau_ps', 'unclean', 'edges_ps'}."""
    prepare(rundir, "model_tdc.sp")
    vdd = header_value(header, "vdd")
    rise, fall, rest_low, rest_high = tdc_plan(tau_guess)
    start, stop, reads, t_end = tdc_schedule(tau_guess, rise, fall, rest_low, rest_high)
    inc = includes(header, netlist, ["tdc.sp"])
    inc += "Vstart start 0 pwl(%s)\n" % _pwl(start, t_end)
    inc += "Vstop stop 0 pwl(%s)\n" % _pwl(stop, t_end)
    inc += ".param tstop=%.6e\n" % (t_end * 1e-12)
    qpath = os.path.join(rundir, "tdc_q.txt")
    if log:
        log("  tdc: %d reads over %.1f ns" % (len(reads), t_end / 1000.0))
    for extra in ("", ".options reltol=1e-4\n"):
        with open(os.path.join(rundir, "model_tdc.inc"), "w") as f:
            f.write(inc + extra)
        if os.path.exists(qpath):
            os.remove(qpath)
        try:
            run_deck(rundir, "model_tdc.sp", "model_tdc.log")
            break
        except MeasError as e:
            if not str(e).startswith("aborted") or extra:
                raise
            if log:
                log("  tdc: the run aborted at the default reltol; again at 1e-4")
    if not os.path.exists(qpath):
        raise MeasError("tdc: no tdc_q.txt (%s)" % rundir)
    d = np.loadtxt(qpath, skiprows=1)
    t = d[:, 0] * 1e12
    if t[-1] < t_end - 1.0:
        raise MeasError("tdc: the run ended at %.1f ps of %.1f" % (t[-1], t_end))
    vs, vp, q = d[:, 1], d[:, 2], d[:, 3:3 + N_BITS]
    # the stop edges as simulated, against the plan (mid-rail)
    sr = _crossings(t, vp, vdd / 2, True)
    planned = np.array([s + OFS_PS + EDGE_PS / 1.6 for s, lv in stop if lv == 1])
    if len(sr) != len(planned) or np.max(np.abs(sr - planned)) > 0.2:
        raise MeasError("tdc: stop edges in the run differ from the plan")
    rows = []
    unclean = 0
    for dt, ts, tr in reads:
        k = min(np.searchsorted(t, tr), len(t) - 1)
        vals = q[k]
        bits = [1 if v > vdd / 2 else 0 for v in vals]
        clean = all(v < 0.1 * vdd or v > 0.9 * vdd for v in vals)
        unclean += 0 if clean else 1
        rows.append((dt, sum(b << i for i, b in enumerate(bits)), clean))
    rows.sort()
    # tau from the rising window: edge k = midpoint where the count of ones first reaches k
    rw = [(dt, bin(qq).count("1")) for dt, qq, _ in rows if -200 < dt < 200]
    edges = {}
    for k in range(1, N_BITS + 1):
        for (d0, n0), (d1, n1) in zip(rw, rw[1:]):
            if n0 < k <= n1:
                edges[k] = 0.5 * (d0 + d1)
                break
    if sorted(edges) != list(range(1, N_BITS + 1)):
        raise MeasError("tdc: the rising window does not step through 0..16 ones")
    # tau: the slope of a straight line through the 16 edges (each known to half its step)
    ks = np.arange(1, N_BITS + 1)
    tau = float(np.polyfit(ks, [edges[k] for k in ks], 1)[0])
    return {"rows": rows, "tau_ps": tau, "unclean": unclean, "edges_ps": edges}


# ---------------------------------------------------------------------------------------------
# DIV: delay and latency after hold (benches/model_div.sp)

def div_measure(rundir, header, netlist, fck=5e9, ndiv=10):
    prepare(rundir, "model_div.sp")
    with open(os.path.join(rundir, "model_div.inc"), "w") as f:
        f.write(includes(header, netlist, ["div.sp"]) + ".param fck=%g ndiv=%d\n" % (fck, ndiv))
    logtext, _ = run_deck(rundir, "model_div.sp", "model_div.log")
    m = re.search(r"^divrun\s+(\S+)\s+(\S+)", logtext, re.M)
    if not m:
        raise MeasError("div: no divrun line (%s)" % rundir)
    td = [float(m.group(1)), float(m.group(2))]
    per = 1.0 / fck
    tck0 = 0.4e-9 + 5e-12                    # mid-rail of the first ck rising edge
    thold = 0.4e-9 + 4.25 * per + 5e-12      # mid-rail of hold's fall
    k1 = math.ceil((thold - tck0) / per)     # first ck edge after hold falls (count 1)
    launch = [math.floor((x - tck0) / per) for x in td]
    counts = [k - k1 + 1 for k in launch]
    if counts[1] - counts[0] != ndiv:
        raise MeasError("div: divided edges %d ck edges apart, not %d" % (counts[1] - counts[0], ndiv))
    delay = td[1] - (tck0 + launch[1] * per)
    delay0 = td[0] - (tck0 + launch[0] * per)
    if abs(delay - delay0) > 1e-12:
        raise MeasError("div: first and second edge delays differ (%.2f, %.2f ps)"
                        % (delay0 * 1e12, delay * 1e12))
    return {"div_delay_ps": delay * 1e12, "div_latency_cycles": counts[0] - ndiv}


# ---------------------------------------------------------------------------------------------
# RETIME: cycles, delay and aperture for both reference edges (benches/model_retime.sp)

def _fit_retime(ref_edges, ckr_edges, tck0, per):
    """ckr = first ck edge at or after (ref + aperture), plus C periods, plus delay. Returns
    (C, delay, aperture_lo, aperture_hi) with the aperture's feasible interval."""
    samples = []
    for tr in ref_edges:
        later = ckr_edges[ckr_edges > tr]
        if not len(later):
            continue
        tk = later[0]
        kl = math.floor((tk - tck0) / per)          # launching ck edge: the last before ckr
        samples.append((tr, tck0 + kl * per, tk - (tck0 + kl * per)))
    if len(samples) < 10:
        raise MeasError("retime: %d edges read" % len(samples))
    delays = np.array([s[2] for s in samples])
    # a reference edge inside flop 1's window slows its clock-to-output a little; more than
    # 10 ps from the median would be a read of the wrong edge
    if np.max(np.abs(delays - np.median(delays))) > 10e-12:
        raise MeasError("retime: ck-to-ckr delay spreads %.2f ps" % (np.ptp(delays) * 1e12))
    best = None
    for cyc in range(0, 6):
        lo, hi = -per, per
        for tr, tl, _ in samples:
            te = tl - cyc * per                     # the edge that caught the reference
            lo = max(lo, te - per - tr)
            hi = min(hi, te - tr)
        if lo < hi and (best is None or abs(0.5 * (lo + hi)) < abs(0.5 * (best[2] + best[3]))):
            best = (cyc, float(np.median(delays)), lo, hi)
    if best is None:
        raise MeasError("retime: no cycle count and aperture explain every edge")
    return best


def retime_measure(rundir, header, netlist, fck=5e9, dph_ps=6.0):
    prepare(rundir, "model_retime.sp")
    per = 1.0 / fck
    nhalf = 2 * int(math.ceil(per * 1e12 / (2 * dph_ps))) + 2
    with open(os.path.join(rundir, "model_retime.inc"), "w") as f:
        f.write(includes(header, netlist, []) + ".param fck=%g dph=%gp nhalf=%d\n" % (fck, dph_ps, nhalf))
    path = os.path.join(rundir, "retime.txt")
    if os.path.exists(path):
        os.remove(path)
    run_deck(rundir, "model_retime.sp", "model_retime.log")
    vdd = header_value(header, "vdd")
    d = np.loadtxt(path, skiprows=1)
    t, ref, ckr = d[:, 0], d[:, 1], d[:, 2]
    rf = _crossings(t, ref, vdd / 2, False)
    rr = _crossings(t, ref, vdd / 2, True)
    cr = _crossings(t, ckr, vdd / 2, True)
    cf = _crossings(t, ckr, vdd / 2, False)
    rf, rr = rf[rf > 0.9e-9], rr[rr > 0.9e-9]
    # each ref edge's own ckr edge must come before the next ref edge
    tck0 = 0.4e-9 + 5e-12
    out = {}
    for name, redges, cedges in (("", rf, cr), ("_fall", rr, cf)):
        redges = redges[redges < t[-1] - 4 * per - 100e-12]
        cyc, delay, lo, hi = _fit_retime(redges, cedges, tck0, per)
        out["retime%s_cycles" % name] = cyc
        out["retime%s_delay_ps" % name] = delay * 1e12
        out["retime%s_aperture_ps" % name] = 0.5 * (lo + hi) * 1e12
        out["retime%s_aperture_res_ps" % name] = (hi - lo) * 1e12
    return out


# ---------------------------------------------------------------------------------------------
# TDC line: the stage delay at a condition (benches/model_tdcline.sp)

def tdcline_tau(rundir, header, netlist):
    prepare(rundir, "model_tdcline.sp")
    with open(os.path.join(rundir, "model_tdcline.inc"), "w") as f:
        f.write(includes(header, netlist, ["tdc.sp"]))
    _, m = run_deck(rundir, "model_tdcline.sp", "model_tdcline.log")
    for k in ("tau_rise_ps", "tau_fall_ps"):
        if k not in m or not 1.0 < m[k] < 50.0:
            raise MeasError("tdc line: %s not measured (%s)" % (k, rundir))
    return 0.5 * (m["tau_rise_ps"] + m["tau_fall_ps"])


# ---------------------------------------------------------------------------------------------
# The DCO's regulator (spice/ldo.sp) as the model uses it: DC, step response, noise, start-up
# (benches/model_ldo_dc.sp, model_ldo_step.sp, model_ldo_start.sp)

LDO_SP = os.path.join(ROOT, "spice", "ldo.sp")
LDO_VDD_LO, LDO_VDD_HI = 0.665, 0.735
LDO_STEP_V = 0.070          # the supply step of rows `tracking` and `relock`
LDO_EDGE_S = 100e-12        # its edge
LDO_T_REF = 4e-9            # the model takes vreg once a reference period
LDO_STEP_SPAN = 1.0e-6      # the response's span after the step
LDO_STEP_T0 = 100e-9        # the step's mid-edge, after the operating point's own start
LDO_NOISE_F = (1e3, 1.25e8) # .noise span (the model draws vreg's noise at 250 MHz: Nyquist 125 MHz)
LDO_START_RAMP = 100e-9     # vdd's power-up ramp
LDO_START_SPAN = 12e-6      # the power-up run (about 3 x the logic's 4.1 us wait)
# The power-up run's largest step: at 2 ns trap stopped where the precharge's Schmitt stage flips
# (tt, 1.49 us, the model bench's own load; run V-1, docs/failures.md 99); 0.2 ns ran through at
# tt, ss and ff (about 20 s a run)
LDO_START_TMAX = 0.2e-9
LDO_RACE_STEP_V = 0.2e-3    # a race step: vreg within it counts as settled (design review P2)
# the cell's start-up .ic lines (STATUS of the regulator's helper; none: every node from 0 V)
LDO_START_IC = ""
# vref's noise as the cell states it (spice/ldo.sp's header: 100 nV/sqrt(Hz) white from the
# chip's reference), carried by Hvn in the DC deck
LDO_VREF_NOISE_V_RTHZ = 100e-9
K_BOLTZMANN = 1.380649e-23


def ldo_source(netlist):
    """The regulator's netlist: the bench's leaf netlist when it holds the leaf `ldo` (the
    configuration lists it among the bench's cells), else spice/ldo.sp as it stands."""
    if re.search(r"(?im)^\s*\.subckt\s+ldo\s", text_of(netlist)):
        return netlist
    return LDO_SP


def _ldo_inc(rundir, header, ldo_sp, params, extra=""):
    inc = '.include "%s"\n.include "%s"\n' % (os.path.abspath(header), os.path.abspath(ldo_sp))
    inc += "".join(".param %s=%.8g\n" % kv for kv in params)
    with open(os.path.join(rundir, "model_ldo.inc"), "w") as f:
        f.write(inc + extra)


def _read_wrdata(path, ncols):
    """wrdata's columns: (t, v) pairs for each vector; returns t and the ncols values."""
    if not os.path.exists(path):
        raise MeasError("%s was not written" % path)
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < 2 * ncols:
        raise MeasError("%s: want %d (x, y) column pairs" % (path, ncols))
    return d[:, 0], [d[:, 2 * i + 1] for i in range(ncols)]


def ldo_dc_noise(rundir, header, i0, gl, ldo_sp=LDO_SP):
    """vreg at vdd 0.665, the corner's vdd and 0.735 V, and vreg's noise PSD at the corner's vdd.
    Returns {'vreg_lo', 'vreg_0', 'vreg_hi', 'idd_0', 'f', 'svreg'} (V, A, Hz, V^2/Hz)."""
    prepare(rundir, "model_ldo_dc.sp")
    temp = header_value(header, "temp")
    hvn = LDO_VREF_NOISE_V_RTHZ / math.sqrt(4 * K_BOLTZMANN * (temp + 273.15) / 1e3)
    _ldo_inc(rundir, header, ldo_sp, [("vdd_lo", LDO_VDD_LO), ("vdd_hi", LDO_VDD_HI), ("i0", i0), ("gl", gl),
                                      ("fnoise_lo", LDO_NOISE_F[0]), ("fnoise_hi", LDO_NOISE_F[1]),
                                      ("hvn", hvn)])
    npath = os.path.join(rundir, "ldo_noise.txt")
    if os.path.exists(npath):
        os.remove(npath)
    _, m = run_deck(rundir, "model_ldo_dc.sp", "model_ldo_dc.log")
    for k in ("vreg_lo", "vreg_0", "vreg_hi", "idd_0"):
        if k not in m:
            raise MeasError("regulator DC: %s not measured (%s)" % (k, rundir))
    f, (vn,) = _read_wrdata(npath, 1)
    if len(f) < 20 or not np.all(vn > 0):
        raise MeasError("regulator noise: %d points, or one not positive (%s)" % (len(f), rundir))
    r = {k: m[k] for k in ("vreg_lo", "vreg_0", "vreg_hi", "idd_0")}
    r["f"], r["svreg"] = f, vn ** 2
    return r


def _ldo_transient(rundir, deck, out, header, ldo_sp, params, extra, tstop, what, unit):
    """One transient deck of the regulator: write its include, run it, read its wrdata file `out`
    (time and two columns) and check the run reached tstop. Returns (t, (col1, col2))."""
    prepare(rundir, deck)
    _ldo_inc(rundir, header, ldo_sp, params, extra)
    path = os.path.join(rundir, out)
    if os.path.exists(path):
        os.remove(path)
    run_deck(rundir, deck, deck[:-3] + ".log")
    t, cols = _read_wrdata(path, 2)
    if t[-1] < tstop * (1 - 1e-9):
        raise MeasError("%s: the run ended at %.1f %s of %.1f (%s)"
                        % (what, t[-1] / unit, "ns" if unit == 1e-9 else "us", tstop / unit, rundir))
    return t, cols


def ldo_step(rundir, header, i0, gl, v_from, v_to, ldo_sp=LDO_SP):
    """vreg's move after a vdd step v_from -> v_to (100 ps edge), its mean over each reference
    period from the step's mid-edge over LDO_STEP_SPAN: (t_s array of the periods' starts, dvreg
    array, vreg before the step)."""
    tstop = LDO_STEP_T0 + LDO_STEP_SPAN + 2 * LDO_T_REF
    t, (v, _) = _ldo_transient(rundir, "model_ldo_step.sp", "ldo_step.txt", header, ldo_sp,
                               [("i0", i0), ("gl", gl), ("vfrom", v_from), ("vto", v_to),
                                ("tstep", LDO_STEP_T0), ("tstop", tstop), ("tmax", 1e-9)], "",
                               tstop, "regulator step", 1e-9)
    # steady over the second half of the time before the step: the transient starts from the
    # operating point at ngspice's default tolerances, which the regulator's loop then settles
    # (13 uV in the first 20 ns at ss with a 92 uA load, under 1 uV after 40 ns; docs/failures.md, 110)
    before = v[(t >= 0.5 * LDO_STEP_T0) & (t <= LDO_STEP_T0 - LDO_EDGE_S)]
    if len(before) < 3 or np.ptp(before) > 1e-5:
        raise MeasError("regulator step: vreg not steady before the step (moves %.3g V; %s)"
                        % (np.ptp(before) if len(before) else float("nan"), rundir))
    # each row: vreg's mean over one reference period from the step's mid-edge (the model holds
    # vreg over a period, and the ring's phase is the integral of its frequency: a move faster than
    # a period counts by its area, not by where a sample falls)
    n = int(round(LDO_STEP_SPAN / LDO_T_REF)) + 1
    ts = np.arange(n) * LDO_T_REF
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    edges = LDO_STEP_T0 + np.arange(n + 1) * LDO_T_REF
    dv = np.diff(np.interp(edges, t, area)) / LDO_T_REF - before[-1]
    return ts, dv, float(before[-1])


def ldo_startup(rundir, header, i0, gl, v_final, ldo_sp=LDO_SP):
    """Power-up: vdd from 0 to the corner's vdd over LDO_START_RAMP, every node from 0 V.
    Returns {'settle_s': the last time, from the ramp's end, that |vreg - v_final| exceeded a race
    step (0.2 mV), 'settled': whether vreg stays within it to the run's end, 't', 'vreg'}."""
    tstop = LDO_START_RAMP + LDO_START_SPAN
    t, (v, _) = _ldo_transient(rundir, "model_ldo_start.sp", "ldo_start.txt", header, ldo_sp,
                               [("i0", i0), ("gl", gl), ("tramp", LDO_START_RAMP), ("tstop", tstop),
                                ("tmax", LDO_START_TMAX)], LDO_START_IC, tstop, "regulator start-up", 1e-6)
    out = np.abs(v - v_final) > LDO_RACE_STEP_V
    out[t < LDO_START_RAMP] = True
    idx = np.nonzero(out)[0]
    last = idx[-1]
    settled = last < len(t) - 1 and t[-1] - t[last] > 0.5e-6   # within the step over the run's last 0.5 us at least
    settle = (t[last + 1] if last + 1 < len(t) else t[-1]) - LDO_START_RAMP
    return {"settle_s": settle, "settled": bool(settled), "t": t, "vreg": v,
            "dev_end_v": float(v[-1] - v_final)}
