"""DCO frequency measurement, shared by the DCO bench, the buffer bench and the model's benches.

measure(points, workdir, header, netlist, levels) -> {(coarse, fine): f_hz}

The deck is benches/dco.sp, a plain ngspice deck: the level `dco` (spice/dco.sp) with static
codes, one transient a point (one ngspice run a point here, in order), trap at a fixed step of 1/50 of the expected DCO period, frequency
from the mean period of MEAS_CYCLES cycles of ph0 after SETTLE_CYCLES of start-up, power from
the DCO's own supply over those cycles (the ph0 load has its own). This module writes only the
points file the deck includes (dco_points.inc: corner, leaves, load, numerical variant, the
list of codes, steps and run lengths), runs the deck and reads its "dcopt" lines.
The expected period comes from points already measured (1/f is nearly linear in the codes); a
point whose step came out coarser than 1/45 of its measured period is run again, so every
figure has >= 45 steps a cycle. A point whose transient ngspice aborts is run again under the
next numerical variant (VARIANTS). Any other ngspice error, or a point with no result, raises
DcoMeasError. Runs and steps are bounded: per point at most 10 transients, each of about
(SETTLE_CYCLES + MEAS_CYCLES + 1.3) * 1.05 periods at 50 (at most 160) steps a period.

header:  text or path of the corner header ($SIGNOFF_HEADER: models, .temp, .param vdd ...).
netlist: text or path of the leaf includes ($SIGNOFF_NETLIST).
levels:  level files; spice/dco.sp is the deck's own include, others go in the points file.
load:    PH0_LOAD, the deck's stand-in of the output buffer's first stage on ph0 and 2 fF on ckd,
         or the text of another load (nodes ph0, ckd, vdd; e.g. the output buffer into 20 fF).
mm, seed: mm = 1 with a seed for a mismatch sample (the seed goes before the header's).
max_step: a cap on the step, for loads with fast edges.
A point is (coarse, fine) or (coarse, fine, {"temp": t, "vdd": v}) for drift runs; its key in
the result is always the tuple as given without the dict, plus the dict's items when present.
control_block and run_deck serve benches/tables/dco_sweep.py's own ring decks.
"""
import os
import re
import subprocess

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 2      # cycles left for start-up before the first measured edge
MEAS_CYCLES = 3        # periods averaged for the frequency
NGSPICE_TIMEOUT = 300  # seconds; a hung run is an error


class DcoMeasError(RuntimeError):
    pass


def write_spiceinit(workdir):
    """One core, BSIM-CMG through OSDI (house rules)."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write("osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % PDK)


def text_of(x):
    """Text of a header or netlist given as text or as a path (shared by the benches' scripts)."""
    if x is None:
        return ""
    if "\n" not in x and os.path.isfile(x):
        with open(x) as f:
            return f.read()
    return x


def header_with(header, temp=None, vdd=None):
    """The corner header with its temperature or supply moved (drift runs)."""
    h = text_of(header)
    if temp is not None:
        h, n = re.subn(r"(?im)^\.temp\s+\S+", ".temp %g" % temp, h)
        if n != 1:
            raise DcoMeasError("header has no single .temp line")
    if vdd is not None:
        h, n = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", ".param vdd=%.6g" % vdd, h)
        if n != 1:
            raise DcoMeasError("header has no single .param vdd line")
    return h


def header_value(header, name):
    h = text_of(header)
    if name == "temp":
        m = re.search(r"(?im)^\.temp\s+(\S+)", h)
    else:
        m = re.search(r"(?im)^\.param\s+%s\s*=\s*(\S+)" % name, h)
    if not m:
        raise DcoMeasError("header has no %s" % name)
    return float(m.group(1))


# The default load of ph0 and ckd is the deck's own (benches/dco.sp, `standin`: the cell dco_dummy, the output
# buffer's first stage with its second stage's gate load, on ph0; 2 fF x cscale on ckd). A caller that passes
# another load (text with nodes ph0, ckd, vdd) gets it in the points file instead.
PH0_LOAD = "standin"
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "dco.sp")
POINTS = "dco_points.inc"


# Numerical variants, tried in order when ngspice aborts (timestep too small, failed op):
# the circuit and trap stay; only the start, the solver's aids and a finer step move
# (steps a cycle: 50, then more). BSIM-CMG through OSDI fails Newton now and then on this
# circuit at some step sizes (docs/dco.md), so a retry at another step gets through.
VARIANTS = [
    {"start": "uic", "opts": "rshunt=1e12", "spc": 50},
    {"start": "op", "opts": "rshunt=1e12", "spc": 50},
    {"start": "op", "opts": "rshunt=1e12 gmin=1e-15", "spc": 64},
    {"start": "uic", "opts": "rshunt=1e12", "spc": 80},
    {"start": "op", "opts": "rshunt=1e9 gmin=1e-14", "spc": 100},
    {"start": "uic", "opts": "rshunt=1e12 gmin=1e-15", "spc": 160},
]


def _as_file(x, workdir, name):
    """A path for an .include: x itself when it is a file, else x written to workdir/name."""
    if "\n" not in x and os.path.isfile(x):
        return os.path.abspath(x)
    path = os.path.abspath(os.path.join(workdir, name))
    with open(path, "w") as f:
        f.write(x + "\n")
    return path


def _vec(name, vals, fmt):
    # a one-entry compose makes a scalar that cannot be indexed: pad with one entry
    vals = list(vals) + ([vals[-1]] if len(vals) == 1 else [])
    return "compose %s values %s" % (name, " ".join(fmt % v for v in vals))


def points_text(header_file, netlist_file, levels, load, variant, runs, mm=0, seed=None):
    """The points file that benches/dco.sp includes: the corner, the leaves, the load, the
    numerical variant and the list of runs (coarse, fine, step, t0, tstop)."""
    lines = ["* points of benches/dco.sp, written by benches/dco_meas.py: %d runs" % len(runs)]
    if seed is not None:   # ngspice keeps the first .option seed: ours goes before the header's
        lines.append(".option seed=%d" % seed)
    lines.append('.include "%s"' % header_file)
    lines.append('.include "%s"' % netlist_file)
    for lv in levels:   # the deck includes spice/dco.sp itself
        if os.path.abspath(lv) != os.path.abspath(os.path.join(os.path.dirname(DECK), "..", "spice", "dco.sp")):
            lines.append('.include "%s"' % os.path.abspath(lv))
    lines.append(".param mm=%d standin=%d tramp=%.5e" % (mm, 1 if load == PH0_LOAD else 0, 10 * runs[0][2]))
    if load != PH0_LOAD:
        lines.append(load)
    # start from the stopped state (en low: ph0 high, ph1 low, ph2 high), set directly (uic)
    # or as an operating point; rshunt (1 Tohm on every node) lets the op solve the floating
    # nets behind open coarse switches
    if variant["start"] == "op":
        lines.append(".nodeset v(ph0)={vdd} v(xdco.ph1)=0 v(xdco.ph2)={vdd}")
    else:
        lines.append(".ic v(ph0)={vdd} v(xdco.ph1)=0 v(xdco.ph2)={vdd}")
    lines.append(".options method=trap %s" % variant["opts"])
    lines.append(".control")
    lines.append(_vec("pc", [r[0] for r in runs], "%d"))
    lines.append(_vec("pf", [r[1] for r in runs], "%d"))
    lines.append(_vec("pstep", [r[2] for r in runs], "%.5e"))
    lines.append(_vec("pt0", [r[3] for r in runs], "%.5e"))
    lines.append(_vec("pstop", [r[4] for r in runs], "%.5e"))
    lines.append("let npt = %d" % len(runs))
    lines.append("let ncyc = %d" % MEAS_CYCLES)
    lines.append("let startuic = %d" % (1 if variant["start"] == "uic" else 0))
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def control_block(node, step, tstop, t0, ncyc, vdd, uic=False):
    """Transient and measures: mean period of ncyc cycles of node after t0, and the mean
    supply current over exactly those cycles. A failed measure leaves its vector undefined,
    so the lines after it raise 'no such vector', which run_deck treats as an error."""
    return "\n".join([
        ".control",
        "tran %.4gp %.4gp 0 %.4gp%s" % (step * 1e12, tstop * 1e12, step * 1e12, " uic" if uic else ""),
        "let vh = %.6g" % (vdd / 2),
        "meas tran ta when v(%s)=$&vh rise=1 td=%.4gp" % (node, t0 * 1e12),
        "meas tran tb when v(%s)=$&vh rise=%d td=%.4gp" % (node, 1 + ncyc, t0 * 1e12),
        "let tper = (tb - ta)/%d" % ncyc,
        "meas tran iavg avg i(vdd) from=$&ta to=$&tb",
        "echo \"tper = $&tper\"",
        "echo \"iavg = $&iavg\"",
        ".endc"])


_ERR = re.compile(r"(?i)(^|\W)(error|fatal|aborted|timestep too small|singular matrix|"
                  r"doanalyses|no such|can't find|unknown model|undefined)")


def run_deck(path, workdir):
    """Runs one deck; returns its measures {name: value}; raises on any error."""
    try:
        p = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir,
                           capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DcoMeasError("ngspice timed out on %s" % path)
    log = p.stdout + "\n" + p.stderr
    with open(path[:-3] + ".out", "w") as f:
        f.write(log)
    for line in log.splitlines():
        low = line.lower()
        if "timestep too small" in low or "simulation(s) aborted" in low or "fatal" in low:
            raise DcoMeasError("ngspice aborted in %s: %s" % (path, line.strip()))
    for line in log.splitlines():
        if line.strip().startswith("meas") and line.strip().endswith("failed!"):
            raise DcoMeasError("measure failed in %s: %s" % (path, line.strip()))
    if p.returncode != 0:
        raise DcoMeasError("ngspice exit %d on %s" % (p.returncode, path))
    for line in log.splitlines():
        if line.lstrip().lower().startswith("warning"):
            continue
        if _ERR.search(line):
            raise DcoMeasError("ngspice error in %s: %s" % (path, line.strip()))
    meas = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if m:
            name, val = m.group(1).lower(), m.group(2)
            if val.lower() == "failed":
                raise DcoMeasError("measure %s failed in %s" % (name, path))
            try:
                meas[name] = float(val)
            except ValueError:
                pass
    return meas


def _estimate(c, fi, extra, done):
    """Expected period from measured points (same drift): 1/f is nearly linear in the codes."""
    same = {k[:2]: t for k, t in done.items() if k[2:] == extra}
    if not same and done:
        base = [t for k, t in done.items() if k[:2] == (c, fi)]
        return base[0] if base else None
    if (c, fi) in same:
        return same[(c, fi)]
    # another fine code at this coarse code, scaled as at the nearest coarse code holding both
    at_c = [k for k in same if k[0] == c]
    if at_c:
        k0 = min(at_c, key=lambda k: abs(k[1] - fi))
        both = [k[0] for k in same if k[1] == fi and (k[0], k0[1]) in same]
        if both:
            cb = min(both, key=lambda x: abs(x - c))
            return same[k0] * same[(cb, fi)] / same[(cb, k0[1])]
        return same[k0] * (1 + 0.004 * (fi - k0[1]))
    # same fine code: extrapolate linearly along the coarse code from the two nearest
    row = sorted((k[0] for k in same if k[1] == fi), key=lambda x: abs(x - c))
    if len(row) >= 2:
        a, b = row[0], row[1]
        return same[(a, fi)] + (same[(a, fi)] - same[(b, fi)]) * (c - a) / (a - b)
    if row:
        return same[(row[0], fi)] * (1 + 0.1 * (c - row[0]))
    return None


# What an aborted transient leaves in the log (ngspice writes it to stderr, so it is not in
# order with the points' lines): tolerated only when a point's run ended short of its stop time.
_ABORT = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|doanalyses|"
                    r"incomplete or empty netlist|no simulations run|operating point could not|"
                    r"gmin step|source step|iteration limit|transient op failed|"
                    r"rhs .* invalid|scale vector|no such variable|measure limited|any of the following")
# A failed measure of a point (too few cycles in its window): its line reads -1.
_MEAS = re.compile(r"(?i)^\s*error: measure|out of interval|^\s*meas tran .* failed!")


def run_points(workdir, runs, timeout):
    """Runs benches/dco.sp in workdir on the points file already written there. Returns
    {run index: (tper, iavg, tend)} for the points that reported; raises DcoMeasError on any
    error that is neither an aborted transient (some point's tend short of its stop time) nor a
    failed measure."""
    try:
        p = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DcoMeasError("ngspice timed out on %s (%d points)" % (workdir, len(runs)))
    log = p.stdout + "\n" + p.stderr
    n = 0
    while os.path.exists(os.path.join(workdir, "dco_run%03d.log" % n)):
        n += 1
    name = "dco_run%03d.log" % n
    with open(os.path.join(workdir, name), "w") as f:
        f.write(log)
    res = {}
    for m in re.finditer(r"(?m)^dcopt\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log):
        res[int(float(m.group(1)))] = (float(m.group(2)), float(m.group(3)), float(m.group(4)))
    some_aborted = len(res) < len(runs) or any(res[k][2] < runs[k][4] * 0.999 for k in res)
    for line in log.splitlines():
        if line.lstrip().lower().startswith("warning") or line.startswith("dcopt"):
            continue
        if not _ERR.search(line) or _MEAS.search(line):
            continue
        if some_aborted and _ABORT.search(line):
            continue
        raise DcoMeasError("ngspice error in %s (%s): %s" % (workdir, name, line.strip()))
    if p.returncode != 0 and not some_aborted:
        raise DcoMeasError("ngspice exit %d in %s (%s)" % (p.returncode, workdir, name))
    return res


def measure(points, workdir, header, netlist, levels, load=PH0_LOAD, power=None,
            t_guess=100e-12, known=None, mm=0, seed=None, max_step=None):
    """Measures the DCO frequency at each point with the plain deck benches/dco.sp, one ngspice
    run a point, in order. Returns {key: f_hz}; with power={} it also fills power[key] = supply
    power in W (mean over the measured cycles). known: {key: f_hz} measured before, used only to
    set the expected periods (step and run length). max_step caps the step (a load with fast
    edges, such as the output buffer, aborts at coarse steps)."""
    write_spiceinit(workdir)
    vdd0 = header_value(header, "vdd")
    net_file = _as_file(netlist, workdir, "dco_cells.inc")
    hdr_files = {}
    done = {k: 1.0 / v for k, v in (known or {}).items()}   # key -> period
    out = {}
    sticky = [0]
    for pt in points:
        c, fi = pt[0], pt[1]
        drift = pt[2] if len(pt) > 2 else {}
        key = (c, fi) + tuple(sorted(drift.items()))
        tag = "".join("_%s%g" % kv for kv in sorted(drift.items()))
        if tag not in hdr_files:
            hdr_files[tag] = _as_file(header_with(header, drift.get("temp"), drift.get("vdd"))
                                      if drift else header, workdir, "dco_corner%s.inc" % tag)
        vdd = drift.get("vdd", vdd0)
        est = _estimate(c, fi, key[2:], done) or t_guess
        est = max(est, 20e-12)
        var = sticky[0]     # start from the variant that last worked
        for attempt in range(10):
            v = VARIANTS[var]
            step = est / max(STEPS_PER_CYCLE, v["spc"])
            if max_step:
                step = min(step, max_step)
            tstop = (SETTLE_CYCLES + MEAS_CYCLES + 1.3) * est * 1.05
            run = (c, fi, step, SETTLE_CYCLES * est, tstop)
            with open(os.path.join(workdir, POINTS), "w") as f:
                f.write(points_text(hdr_files[tag], net_file, levels, load, v, [run], mm, seed))
            res = run_points(workdir, [run], timeout=NGSPICE_TIMEOUT)
            if 0 not in res or res[0][2] < tstop * 0.999:   # aborted: the next numerical variant
                if var + 1 >= len(VARIANTS):
                    raise DcoMeasError("point %s aborted under every numerical variant" % (key,))
                var += 1
                continue
            tper, iavg, _ = res[0]
            if tper <= 0 or iavg == -1:   # too few cycles in the window: slower than expected
                est *= 1.8
                continue
            if step > tper / 45.0:   # fewer than 45 steps a cycle: run again at its own period
                est = tper
                continue
            break
        else:
            raise DcoMeasError("no settled measurement for point %s" % (key,))
        sticky[0] = var if VARIANTS[var]["spc"] == STEPS_PER_CYCLE else sticky[0]
        done[key] = tper
        out[key] = 1.0 / tper
        if power is not None:
            power[key] = -iavg * vdd
    return out
