"""DCO frequency measurement, shared by the DCO bench, the buffer bench and the model's benches.

measure(points, workdir, header, netlist, levels) -> {(coarse, fine): f_hz}

The deck is benches/dco.sp, a plain ngspice deck: the level `dco` (spice/dco.sp) with static
codes, one transient a point (one ngspice run a point here, in order), trap at a fixed step of 1/50 of the expected DCO period, frequency
from the mean period of MEAS_CYCLES cycles of ph0 (at vreg/2, from its first crossing either way)
after SETTLE_CYCLES of start-up,
power from the DCO's own two supplies over those cycles, vreg (an ideal source at the header's
vref) and vdd, summed (the ph0 load has its own sources). This module writes only the points file
the deck includes (dco_points.inc: corner, leaves, load, numerical variant, the start of the
coarse units' nets, the list of codes, steps and run lengths), runs the deck and reads its
"dcopt" (and "dcovx") lines.
The expected period comes from points already measured (1/f is nearly linear in the codes); a
point whose step came out coarser than 1/45 of its measured period is run again, so every
figure has >= 45 steps a cycle. A point whose transient ngspice aborts is run again under the
next numerical variant (VARIANTS). Any other ngspice error, or a point with no result, raises
DcoMeasError. Each run adds a line to dco_points.csv in its folder (coarse, fine, drift, variant,
step, tstop, tper, ireg, idd, tend; no header). Runs and steps are bounded: per point at most 10 transients, each of about
(SETTLE_CYCLES + MEAS_CYCLES + RUN_TAIL) * 1.05 periods at 50 (at most 160) steps a period.

header:  text or path of the corner header ($SIGNOFF_HEADER: models, .temp, .param vdd ...).
netlist: text or path of the leaf includes ($SIGNOFF_NETLIST).
levels:  level files; spice/dco.sp is the deck's own include, others go in the points file.
load:    PH0_LOAD, the deck's stand-in of the output buffer's first stage on ph0 and 2 fF on ckd,
         or the text of another load (nodes ph0, ckd; its own supply sources, e.g. the output
         buffer into 20 fF with vreg and vdd sources of its own).
vxoff:   None: the coarse units' nets start at 0 V (uic) or the operating point (the ring from
         rest, as before); a voltage: every unit's net starts there (settle_vxoff gives the
         settled voltage of a switched-off unit's net in the running ring).
mm, seed: mm = 1 with a seed for a mismatch sample (the seed goes before the header's).
max_step: a cap on the step, for loads with fast edges.
A point is (coarse, fine) or (coarse, fine, {"temp": t, "vdd": v, "vref": v}) for drift runs
("vref" moves vreg, "vdd" moves vdd alone); its key in the result is always the tuple as given
without the dict, plus the dict's items when present.
control_block and run_deck serve benches/tables/dco_sweep.py's own ring decks.

The DCO bench's own (added for its time budget; nothing above changed): measure_stepped (with
stepped_points_text and stepped_schedule) measures a list of points in stepped runs of the same
deck, one transient stepping the code through a segment of points; settle_vxoff gives
the switched-off coarse units' nets' settled voltage from one long run at 32 steps a cycle (the
earlier settle_nets, at 50 steps with a comparison run from rest, is gone with its last caller).
"""
import os
import re
import subprocess

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STEPS_PER_CYCLE = 50
# One period after 1.5 of start-up (since the regulated DCO; before it, three after two). The DCO
# with its 70 control drivers costs about 2.7 times as much a step as before (7.9 s against 2.9 s
# for a point of the old length, tt, a loaded machine), so the run is shorter: from rest the ring's
# first rise of ph0 comes 0.91 (tt) to 1.02 (ss) periods after the start and the period it starts
# is 0.014 % (tt, coarse 8 fine 32) and 0.056 % (ss, coarse 0 fine 0) long; every later period
# agrees with the tenth within 0.004 % (development runs on the regulated DCO, unit nets settled),
# so one period read from the first crossing after 1.5 periods is within 0.004 % of the settled one.
SETTLE_CYCLES = 1.5    # periods left for start-up before the first measured crossing
MEAS_CYCLES = 1        # periods averaged for the frequency
RUN_TAIL = 0.8         # the first crossing within half a period of the start of the window, + 0.3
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


def header_with(header, temp=None, vdd=None, vref=None):
    """The corner header with its temperature, supply or regulator reference moved (drift runs;
    the benches' vreg source is {vref})."""
    h = text_of(header)
    if temp is not None:
        h, n = re.subn(r"(?im)^\.temp\s+\S+", ".temp %g" % temp, h)
        if n != 1:
            raise DcoMeasError("header has no single .temp line")
    if vdd is not None:
        h, n = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", ".param vdd=%.6g" % vdd, h)
        if n != 1:
            raise DcoMeasError("header has no single .param vdd line")
    if vref is not None:
        h, n = re.subn(r"(?im)^\.param\s+vref\s*=\s*\S+", ".param vref=%.6g" % vref, h)
        if n != 1:
            raise DcoMeasError("header has no single .param vref line")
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
# buffer's first stage with its second stage's gate load, on ph0 from its own vref source; 2 fF x cscale on
# ckd). A caller that passes another load (text with nodes ph0, ckd and supply sources of its own) gets it in
# the points file instead.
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


def unit_nets():
    """The coarse units of spice/dco.sp: [(net x of the dco_cunit instance as the deck names it,
    coarse bit, ring node)]."""
    path = os.path.join(os.path.dirname(DECK), "..", "spice", "dco.sp")
    with open(path) as f:
        units = re.findall(r"(?im)^(xc(\d+)_\d+)\s+(\S+)\s+\S+\s+\S+\s+dco_cunit\b", f.read())
    if len(units) != 63:
        raise DcoMeasError("spice/dco.sp: %d coarse units found, 63 expected" % len(units))
    return [("xdco.%s.x" % n.lower(), int(b), node.lower()) for n, b, node in units]


# the stopped ring's node levels (en low: ph0 high, ph1 low, ph2 high), as the deck's .ic has them
STOPPED = {"ph0": "{vref}", "ph1": "0", "ph2": "{vref}"}


def points_text(header_file, netlist_file, levels, load, variant, runs, mm=0, seed=None,
                vxoff=None, settle=False):
    """The points file that benches/dco.sp includes: the corner, the leaves, the load, the
    numerical variant, the coarse units' nets' start (vxoff, or none: from rest) and the list of
    runs (coarse, fine, step, t0, tstop)."""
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
    # start from the stopped state (en low: ph0 high, ph1 low, ph2 high, the ring on vreg, whose
    # source is {vref}), set directly (uic) or as an operating point; rshunt (1 Tohm on every
    # node) lets the op solve the floating nets behind open coarse switches
    if variant["start"] == "op":
        lines.append(".nodeset v(ph0)={vref} v(xdco.ph1)=0 v(xdco.ph2)={vref}")
    else:
        lines.append(".ic v(ph0)={vref} v(xdco.ph1)=0 v(xdco.ph2)={vref}")
    if vxoff is not None:
        # the coarse units' nets at the (first) point's code: a switched-off unit's net at the
        # settled voltage vxoff, a switched-on unit's at its ring node's stopped level (its
        # switch ties it there); held during the op of an op start, the start itself with uic
        ics = []
        for net, bit, node in unit_nets():
            on = (runs[0][0] >> bit) & 1
            if on and node not in STOPPED:
                raise DcoMeasError("coarse unit %s on node %s: no stopped level" % (net, node))
            ics.append("v(%s)=%s" % (net, STOPPED[node] if on else "%.5f" % vxoff))
        for i in range(0, len(ics), 4):
            lines.append(".ic " + " ".join(ics[i:i + 4]))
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
    lines.append("let settle = %d" % (1 if settle else 0))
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


def run_points(workdir, runs, timeout, vx=None):
    """Runs benches/dco.sp in workdir on the points file already written there. Returns
    {run index: (tper, ireg, tend, idd)} for the points that reported (ireg, idd: the mean vreg
    and vdd currents); with vx={} it also fills vx[index] = (v0, v1, v2) from "dcovx" lines.
    Raises DcoMeasError on any error that is neither an aborted transient (some point's tend
    short of its stop time) nor a failed measure."""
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
    for m in re.finditer(r"(?m)^dcopt\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log):
        res[int(float(m.group(1)))] = (float(m.group(2)), float(m.group(3)), float(m.group(5)),
                                       float(m.group(4)))
    if vx is not None:
        for m in re.finditer(r"(?m)^dcovx\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log):
            vx[int(float(m.group(1)))] = tuple(float(m.group(i)) for i in (2, 3, 4))
    some_aborted = len(res) < len(runs) or any(res[k][2] < runs[k][4] * 0.999 for k in res)
    for line in log.splitlines():
        if line.lstrip().lower().startswith("warning") or line.startswith("dcopt") \
                or line.startswith("dcovx"):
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
            t_guess=100e-12, known=None, mm=0, seed=None, max_step=None, vxoff=None):
    """Measures the DCO frequency at each point with the plain deck benches/dco.sp, one ngspice
    run a point, in order. Returns {key: f_hz}; with power={} it also fills power[key] = the
    DCO's supply power in W, vreg's and vdd's summed (mean over the measured cycles). known:
    {key: f_hz} measured before, used only to set the expected periods (step and run length).
    max_step caps the step (a load with fast edges, such as the output buffer, aborts at coarse
    steps). vxoff: the coarse units' nets' start (None: from rest)."""
    write_spiceinit(workdir)
    vdd0 = header_value(header, "vdd")
    vref0 = header_value(header, "vref")
    net_file = _as_file(netlist, workdir, "dco_cells.inc")
    hdr_files = {}
    done = {k: 1.0 / v for k, v in (known or {}).items()}   # key -> period
    out = {}
    for pt in points:
        c, fi = pt[0], pt[1]
        drift = pt[2] if len(pt) > 2 else {}
        key = (c, fi) + tuple(sorted(drift.items()))
        tag = "".join("_%s%g" % kv for kv in sorted(drift.items()))
        if tag not in hdr_files:
            hdr_files[tag] = _as_file(header_with(header, drift.get("temp"), drift.get("vdd"),
                                                  drift.get("vref"))
                                      if drift else header, workdir, "dco_corner%s.inc" % tag)
        vdd = drift.get("vdd", vdd0)
        vref = drift.get("vref", vref0)
        est = _estimate(c, fi, key[2:], done) or t_guess
        est = max(est, 20e-12)
        var = 0
        for attempt in range(10):
            v = VARIANTS[var]
            step = est / max(STEPS_PER_CYCLE, v["spc"])
            if max_step:
                step = min(step, max_step)
            tstop = (SETTLE_CYCLES + MEAS_CYCLES + RUN_TAIL) * est * 1.05
            run = (c, fi, step, SETTLE_CYCLES * est, tstop)
            with open(os.path.join(workdir, POINTS), "w") as f:
                f.write(points_text(hdr_files[tag], net_file, levels, load, v, [run], mm, seed,
                                    vxoff=vxoff))
            res = run_points(workdir, [run], timeout=NGSPICE_TIMEOUT)
            # one line a run, so a run that signoff stops can still be read point by point
            with open(os.path.join(workdir, "dco_points.csv"), "a") as f:
                r0 = res.get(0, (-1, -1, -1, -1))
                f.write("%d,%d,%s,%d,%.5e,%.5e,%.6e,%.6e,%.6e,%.5e\n" % (
                    c, fi, tag.lstrip("_") or "-", var, step, tstop, r0[0], r0[1], r0[3], r0[2]))
            if 0 not in res or res[0][2] < tstop * 0.999:   # aborted: the next numerical variant
                if var + 1 >= len(VARIANTS):
                    raise DcoMeasError("point %s aborted under every numerical variant" % (key,))
                var += 1
                continue
            tper, ireg, _, idd = res[0]
            if tper <= 0 or ireg == -1 or idd == -1:   # too few cycles in the window: slower than expected
                est *= 1.8
                continue
            if step > tper / 45.0:   # fewer than 45 steps a cycle: run again at its own period
                est = tper
                continue
            break
        else:
            raise DcoMeasError("no settled measurement for point %s" % (key,))
        # the next point starts from the first variant again: an op start costs about half as
        # much again as the transient (ss, doubled wires: 336 of 1062 Newton iterations), so a
        # single abort must not carry it to every later point (run B-4)
        done[key] = tper
        out[key] = 1.0 / tper
        if power is not None:
            power[key] = -(ireg * vref + idd * vdd)
    return out


# The stepped run (benches/dco.sp's stepdeck branch): one transient steps the code through a
# segment of points, each held for its edge, its settling and its measured cycle (the DCO bench).
STEP_EDGE_STEPS = 10      # the code bits' ramp at a step, in steps (as en's; 5 aborted once, run DB-1)
# Settling after the ramp, in periods: after a step from (5, 63) to (8, 0) at tt the period read
# from a ring node's crossing 0.25 / 0.37 / 0.58 / 0.70 / 0.91 periods after the ramp was off by
# -0.87 / -0.13 / -0.05 / +0.007 / -0.009 % (development transient E-8, docs/dco.md), so a point's
# window starts 0.75 periods after its ramp, after a coarse change or a fine change alone
STEP_SETTLE = 0.75
STEP_SETTLE_FINE = 0.75
STEP_WINDOW = 1.2         # the window: the first crossing of any ring node (one a sixth of a
                          # period; a fifth allowed), then one period
STEP_MARGIN = 0.03        # the window's margin on the period's estimate
STEP_RATIO = 1.1          # a segment's longest expected period over its shortest
STEP_MAX_POINTS = 24      # points a segment at most
STEP_MAX_OFF = 3          # coarse units a step may switch off (run DB-5: (32, 0) read +0.089 %
                          # after a step that switched off 31 units)


def stepped_points_text(header_file, netlist_file, levels, variant, seg, step, tedge, tstop,
                        vxoff=None):
    """The points file of a stepped run: the corner, the leaves, the deck's own load, the
    numerical variant, the start (the ring stopped, the coarse units' nets at the first point's
    code as in points_text), and the segment seg = [(coarse, fine, pon, pt0, pend)] with one
    step, the bits' ramp tedge and the stop time."""
    c0 = seg[0][0]
    lines = ["* stepped points of benches/dco.sp, written by benches/dco_meas.py: %d points" % len(seg)]
    lines.append('.include "%s"' % header_file)
    lines.append('.include "%s"' % netlist_file)
    for lv in levels:
        if os.path.abspath(lv) != os.path.abspath(os.path.join(os.path.dirname(DECK), "..", "spice", "dco.sp")):
            lines.append('.include "%s"' % os.path.abspath(lv))
    lines.append(".param mm=0 standin=1 tramp=%.5e" % (10 * step))
    if variant["start"] == "op":
        lines.append(".nodeset v(ph0)={vref} v(xdco.ph1)=0 v(xdco.ph2)={vref}")
    else:
        lines.append(".ic v(ph0)={vref} v(xdco.ph1)=0 v(xdco.ph2)={vref}")
    if vxoff is not None:
        ics = []
        for net, bit, node in unit_nets():
            on = (c0 >> bit) & 1
            ics.append("v(%s)=%s" % (net, STOPPED[node] if on else "%.5f" % vxoff))
        for i in range(0, len(ics), 4):
            lines.append(".ic " + " ".join(ics[i:i + 4]))
    lines.append(".options method=trap %s" % variant["opts"])
    lines.append(".control")
    lines.append("set stepdeck")
    lines.append(_vec("pc", [s[0] for s in seg], "%d"))
    lines.append(_vec("pf", [s[1] for s in seg], "%d"))
    lines.append(_vec("pon", [s[2] for s in seg], "%.6e"))
    lines.append(_vec("pt0", [s[3] for s in seg], "%.6e"))
    lines.append(_vec("pend", [s[4] for s in seg], "%.6e"))
    lines.append("let npt = 0")
    lines.append("let nstp = %d" % len(seg))
    lines.append("let sstep = %.6e" % step)
    lines.append("let sstop = %.6e" % tstop)
    lines.append("let tedge = %.6e" % tedge)
    lines.append("let ncyc = %d" % MEAS_CYCLES)
    lines.append("let startuic = %d" % (1 if variant["start"] == "uic" else 0))
    lines.append("let settle = 0")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def stepped_schedule(seg, seg_est, step, settle=STEP_SETTLE, settle_fine=STEP_SETTLE_FINE):
    """Times of a segment: [(pon, pt0, pend)] for the points seg [(coarse, fine)] of expected
    periods seg_est, on the step's grid. The first point starts with the ring (SETTLE_CYCLES of
    start-up, as measure()); each later one at the previous one's pend, its bits ramped over
    STEP_EDGE_STEPS steps, then `settle` periods after a coarse change (a unit's net shares its
    charge with its ring node) or `settle_fine` after a change of the fine code alone, then its
    window of STEP_WINDOW periods with STEP_MARGIN."""
    def grid(t):
        return round(t / step) * step
    out = []
    t = 0.0
    for i, est in enumerate(seg_est):
        pon = t
        if i == 0:
            t0 = grid(SETTLE_CYCLES * est)
        else:
            s = settle if seg[i][0] != seg[i - 1][0] else settle_fine
            t0 = grid(pon + STEP_EDGE_STEPS * step + s * est)
        pend = grid(t0 + STEP_WINDOW * (1 + STEP_MARGIN) * est * MEAS_CYCLES + 2 * step)
        out.append((pon, t0, pend))
        t = pend
    return out


def measure_stepped(points, workdir, header, netlist, levels, power=None, known=None,
                    vxoff=None, settle=STEP_SETTLE, log=None, guess=None):
    """Measures the DCO frequency at each (coarse, fine) point of `points` (nominal devices, the
    deck's own load, the corner's temperature and supplies) in stepped runs of benches/dco.sp:
    the points, in the order given, go into segments whose expected periods lie within
    STEP_RATIO, one transient a segment at a fixed step of 1/STEPS_PER_CYCLE of the segment's
    shortest expected period; each segment takes the points left of the shortest expected
    periods, in ascending order. Expected periods come from known and from the points measured
    before (_estimate); known must let _estimate reach every point. A point whose window missed
    its cycle, or whose step came out coarser than 1/45 of its period, goes into a later
    segment with its measured period; when a segment aborts, the point at whose code step it
    aborted starts a later segment (from the stopped ring at its own code), and a point that
    aborts in its own start-up is measured alone by measure() (its numerical variants). Returns {(coarse, fine): f_hz}; power as in
    measure(). log: a list that gets one (segment index, points, step, tstop, variant, seconds)
    a run. guess: {(coarse, fine): period} expected periods that go before _estimate's."""
    import time
    write_spiceinit(workdir)
    vdd = header_value(header, "vdd")
    vref = header_value(header, "vref")
    net_file = _as_file(netlist, workdir, "dco_cells.inc")
    hdr = _as_file(header, workdir, "dco_corner.inc")
    done = {k: 1.0 / v for k, v in (known or {}).items()}
    out = {}
    todo = [tuple(p[:2]) for p in points]
    variant = {p: 0 for p in todo}
    tries = {p: 0 for p in todo}
    over = {}     # expected periods learnt from a point's failed run
    lead = set()  # points whose code step aborted: each starts a segment
    nrun = 0
    while todo:
        # expected periods of every point left, in the order given (each one's estimate helps
        # the next), then the next segment: the points of the shortest expected periods, in
        # that order, while the longest stays within STEP_RATIO of the shortest
        prov = dict(done)
        est_of = {}
        for p in todo:
            est = over.get(p) or (guess or {}).get(p) or _estimate(p[0], p[1], (), prov)
            if est is None:
                raise DcoMeasError("no expected period for point %s" % (p,))
            prov[p] = est_of[p] = est
        order = sorted(todo, key=lambda p: est_of[p])
        seg, ests = [], []
        if lead & set(order):   # a point whose code step aborted starts the next segment
            q = min(lead & set(order), key=lambda p: est_of[p])
            order.remove(q)
            order.insert(0, q)
        var = variant[order[0]]
        for p in order:
            if seg and (est_of[p] / ests[0] > STEP_RATIO or len(seg) >= STEP_MAX_POINTS):
                break
            if variant[p] != var or (seg and p in lead):
                continue
            # a step may switch off at most STEP_MAX_OFF coarse units: a unit switched off keeps
            # its net near its ring node's level, not at vxoff (bit k has 2^k units, so the
            # units switched off number prev & ~new); a bigger carry starts a segment of its own
            if seg and (seg[-1][0] & ~p[0]) > STEP_MAX_OFF:
                continue
            seg.append(p)
            ests.append(est_of[p])
        v = VARIANTS[var]
        step = min(ests) / max(STEPS_PER_CYCLE, v["spc"])
        sched = stepped_schedule(seg, ests, step, settle)
        tstop = sched[-1][2] + step
        rows = [(p[0], p[1]) + s for p, s in zip(seg, sched)]
        with open(os.path.join(workdir, POINTS), "w") as f:
            f.write(stepped_points_text(hdr, net_file, levels, v, rows, step,
                                        STEP_EDGE_STEPS * step, tstop, vxoff=vxoff))
        t_start = time.time()
        res = run_points(workdir, [(p[0], p[1], step, s[1], tstop) for p, s in zip(seg, sched)],
                         timeout=NGSPICE_TIMEOUT * 4)
        if log is not None:
            log.append((nrun, seg, step, tstop, var, time.time() - t_start))
        nrun += 1
        tend = max((r[2] for r in res.values()), default=-1)
        aborted = tend < tstop * 0.999
        with open(os.path.join(workdir, "dco_points.csv"), "a") as f:
            for i, (p, s) in enumerate(zip(seg, sched)):
                r0 = res.get(i, (-1, -1, -1, -1))
                f.write("%d,%d,seg%d,%d,%.5e,%.5e,%.6e,%.6e,%.6e,%.5e\n" % (
                    p[0], p[1], nrun - 1, var, step, s[2], r0[0], r0[1], r0[3], r0[2]))
        for i, p in enumerate(seg):
            todo.remove(p)
            r0 = res.get(i)
            ok = r0 is not None and r0[0] > 0 and r0[1] != -1 and r0[3] != -1
            if ok and step <= r0[0] / 45.0:
                tper, ireg, _, idd = r0
                done[p] = tper
                out[p] = 1.0 / tper
                if power is not None:
                    power[p] = -(ireg * vref + idd * vdd)
                continue
            reached = not aborted or sched[i][0] <= tend
            if reached:                    # a point the run never reached is not counted
                tries[p] += 1
            if tries[p] >= 6:
                raise DcoMeasError("no settled measurement for point %s" % (p,))
            if ok:                         # too coarse a step: again at its measured period
                over[p] = r0[0]
            elif aborted and (r0 is None or s_past(sched[i], tend)):
                # aborted in its own start-up: measured alone by measure() (its numerical
                # variants as before); aborted at its code step: again, first of a segment (a
                # start from the stopped ring at its own code); not reached: again as it was
                if i == 0 or p in lead:
                    pw1 = {}
                    f1 = measure([p], workdir, header, netlist, levels, power=pw1,
                                 known={p: 1.0 / est_of[p]}, vxoff=vxoff)
                    done[p] = 1.0 / f1[p]
                    out[p] = f1[p]
                    if power is not None:
                        power[p] = pw1[p]
                    continue
                if sched[i][0] <= tend:
                    lead.add(p)
            else:                          # its cycle missed the window: a longer one
                over[p] = (over.get(p) or _estimate(p[0], p[1], (), done) or ests[i]) * 1.3
            todo.append(p)
        # a point that failed goes after the rest, with what was learnt
    return out


def s_past(sched_row, tend):
    """True when the run ended before this point's window closed."""
    return tend < sched_row[2]


SETTLE_SPC = 32   # steps a cycle of settle_vxoff's long run (20 aborted at the start, run DB-2)


def settle_vxoff(workdir, header, netlist, levels, code, settle_s, spc=SETTLE_SPC, t_guess=500e-12):
    """The settled voltage of the switched-off coarse units' nets:
    the code's period from one point of measure() (t_guess near it spares its retries), then
    one run of benches/dco.sp at `code` (coarse bit 4 off) from rest (nets at 0 V) for settle_s
    at spc steps a cycle (the nets' slow leak, not the period, is read; docs/dco.md compares
    vxoff with the earlier run at 50 steps), then MEAS_CYCLES cycles over which the deck
    reads the mean voltage of the nets of bit 4's first unit on ph0, ph1 and ph2. No run from
    rest at that step for comparison. Returns {"vxoff": mean of the three,
    "vx": (v0, v1, v2), "tper": the period measured at 50 steps a cycle, "tper_settled": the
    period at the end of the long run (spc steps a cycle), "step": its step}."""
    c, fi = code
    if (c >> 4) & 1:
        raise DcoMeasError("settling code %s has coarse bit 4 on" % (code,))
    f0 = measure([code], workdir, header, netlist, levels, t_guess=t_guess)
    est = 1.0 / f0[code]
    net_file = _as_file(netlist, workdir, "dco_cells.inc")
    hdr = _as_file(header, workdir, "dco_corner_settle.inc")
    # the uic variants only (an op start of this deck took 20-40 s and failed, run DB-2)
    for v in [u for u in VARIANTS if u["start"] == "uic"]:
        step = est / (spc * v["spc"] / STEPS_PER_CYCLE)
        tstop = settle_s + (MEAS_CYCLES + RUN_TAIL) * est * 1.05
        run = (c, fi, step, settle_s, tstop)
        with open(os.path.join(workdir, POINTS), "w") as f:
            f.write(points_text(hdr, net_file, levels, PH0_LOAD, v, [run], settle=True))
        vx = {}
        res = run_points(workdir, [run], timeout=NGSPICE_TIMEOUT, vx=vx)
        if 0 not in res or res[0][2] < tstop * 0.999:
            continue
        if res[0][0] <= 0 or 0 not in vx or min(vx[0]) == -1:
            raise DcoMeasError("settling run at %s: too few cycles measured" % (code,))
        break
    else:
        raise DcoMeasError("settling run at %s aborted under every numerical variant" % (code,))
    r = {"vx": vx[0], "vxoff": sum(vx[0]) / 3.0, "tper": est, "tper_settled": res[0][0], "step": step}
    if not 0.0 <= r["vxoff"] < 0.3:
        raise DcoMeasError("settling run: the off units' nets at %.4f V" % r["vxoff"])
    return r
