"""DCO frequency measurement, shared by the DCO bench and the loop bench.

measure(points, workdir, header, netlist, levels) -> {(coarse, fine): f_hz}

Each point is one ngspice transient of the level `dco` (spice/dco.sp) with static codes:
trap integration, a fixed step of 1/50 of the expected DCO period, frequency from the mean
period of MEAS_CYCLES cycles of ph0 after SETTLE_CYCLES of start-up, power from the DCO's own
supply over those cycles (the ph0 load has its own). The expected period comes from points
already measured (1/f is nearly linear in the codes); a point whose step came out coarser than
1/45 of its measured period is run again, so every figure has >= 45 steps a cycle. A run that
ngspice aborts is run again under the next numerical variant (VARIANTS). Any other ngspice
error, or a missing or failed measurement, raises DcoMeasError.
Runs and steps are bounded: per point at most 10 runs, each of about
(SETTLE_CYCLES + MEAS_CYCLES + 1.3) * 1.05 periods at 50 (at most 160) steps a period.

header:  text or path of the corner header ($SIGNOFF_HEADER: models, .temp, .param vdd ...).
netlist: text or path of the leaf includes ($SIGNOFF_NETLIST).
levels:  list of level files to .include after the leaves (spice/dco.sp).
A point is (coarse, fine) or (coarse, fine, {"temp": t, "vdd": v}) for drift runs; its key in
the result is always the tuple as given without the dict, plus the dict's items when present.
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


def _text(x):
    if x is None:
        return ""
    if "\n" not in x and os.path.isfile(x):
        with open(x) as f:
            return f.read()
    return x


def header_with(header, temp=None, vdd=None):
    """The corner header with its temperature or supply moved (drift runs)."""
    h = _text(header)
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
    h = _text(header)
    if name == "temp":
        m = re.search(r"(?im)^\.temp\s+(\S+)", h)
    else:
        m = re.search(r"(?im)^\.param\s+%s\s*=\s*(\S+)" % name, h)
    if not m:
        raise DcoMeasError("header has no %s" % name)
    return float(m.group(1))


# Stand-in for the output buffer's first stage on ph0: an RVT inverter, nfin 2/2 (the lead
# swaps in the real buffer later). Its output carries the local wire load.
PH0_LOAD = """* ph0 load: stand-in of the output buffer's first stage (RVT inverter, nfin 2/2)
Vddl vddl 0 {vdd}
Nlp ob ph0 vddl vddl pmos_rvt l=21n nfin=2
Nln ob ph0 0 0 nmos_rvt l=21n nfin=2
Cob ob 0 {cwire*cscale}
* its load: the buffer's second stage (RVT 6/6, 0.055 fF a fin)
Cob2 ob 0 {0.66f*cscale}
* ckd load: about 2 fF of TSPC clock inputs of the divider and the retiming flop
Cckd ckd 0 2f
"""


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


def deck_text(coarse, fine, header, netlist, levels, step, tstop, tmeas0,
              load=PH0_LOAD, extra="", variant=VARIANTS[0], mm=0):
    lines = ["* Lomvar DCO point: coarse %d fine %d" % (coarse, fine)]
    lines.append(_text(header))
    lines.append(_text(netlist))
    for lv in levels:
        lines.append('.include "%s"' % os.path.abspath(lv))
    lines.append(".param mm=%d" % mm)   # 0 nominal, 1 a mismatch sample of the run's seed
    lines.append("Vdd vdd 0 {vdd}")
    # en rises after 20 ps over 10 steps: the ring starts from the stopped state (ph0 high)
    lines.append("Ven en 0 pwl(0 0 20p 0 %.4gp {vdd})" % (20 + 10 * step * 1e12))
    cb = ["c%d" % k for k in range(6)]
    fb = ["f%d" % i for i in range(63)]
    for k in range(6):
        lines.append("V%s %s 0 %s" % (cb[k], cb[k], "{vdd}" if (coarse >> k) & 1 else "0"))
    for i in range(63):
        lines.append("V%s %s 0 %s" % (fb[i], fb[i], "{vdd}" if i < fine else "0"))
    lines.append("Xdco en %s %s ph0 ckd vdd 0 dco" % (" ".join(cb), " ".join(fb)))
    lines.append(load)
    lines.append(extra)
    # start from the stopped state (en low: ph0 high, ph1 low, ph2 high), set directly (uic,
    # 0.25 s) or as an operating point (0.8 s a run, and it fails at some codes and corners).
    # rshunt (1 Tohm on every node, 0.7 pA) lets the op solve the floating nets behind open
    # coarse switches. SETTLE_CYCLES let the coarse units' nets reach their periodic state.
    if variant["start"] == "op":
        lines.append(".nodeset v(ph0)={vdd} v(xdco.ph1)=0 v(xdco.ph2)={vdd}")
    else:
        lines.append(".ic v(ph0)={vdd} v(xdco.ph1)=0 v(xdco.ph2)={vdd}")
    lines.append(".options method=trap %s" % variant["opts"])
    lines.append(control_block("ph0", step, tstop, tmeas0, MEAS_CYCLES, header_value(header, "vdd"),
                               uic=variant["start"] == "uic"))
    lines.append(".end")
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


def measure(points, workdir, header, netlist, levels, load=PH0_LOAD, power=None,
            t_guess=100e-12, known=None, mm=0):
    """Measures the DCO frequency at each point. Returns {key: f_hz}; with power={} it also
    fills power[key] = supply power in W (mean over the measured cycles). known: {key: f_hz}
    measured before, used only to set the expected periods (step and run length)."""
    write_spiceinit(workdir)
    vdd0 = header_value(header, "vdd")
    done = {k: 1.0 / v for k, v in (known or {}).items()}   # key -> period
    out = {}
    sticky = [0]
    for pt in points:
        c, fi = pt[0], pt[1]
        drift = pt[2] if len(pt) > 2 else {}
        key = (c, fi) + tuple(sorted(drift.items()))
        hdr = header_with(header, drift.get("temp"), drift.get("vdd"))
        vdd = drift.get("vdd", vdd0)
        est = _estimate(c, fi, key[2:], done) or t_guess
        est = max(est, 20e-12)
        var = sticky[0]     # start from the variant that last worked
        for attempt in range(10):
            v = VARIANTS[var]
            step = est / max(STEPS_PER_CYCLE, v["spc"])
            tmeas0 = SETTLE_CYCLES * est
            tstop = (SETTLE_CYCLES + MEAS_CYCLES + 1.3) * est * 1.05
            name = "p_c%02d_f%02d%s_a%d.sp" % (c, fi, "".join("_%s%g" % kv for kv in sorted(drift.items())), attempt)
            path = os.path.join(workdir, name)
            with open(path, "w") as f:
                f.write(deck_text(c, fi, hdr, netlist, levels, step, tstop, tmeas0, load,
                                  variant=v, mm=mm))
            try:
                m = run_deck(path, workdir)
            except DcoMeasError as e:
                if "aborted" in str(e) and var + 1 < len(VARIANTS):   # Newton failed: next variant
                    var += 1
                    continue
                if "measure" in str(e):      # too few cycles in the window: slower than expected
                    est *= 1.8
                    continue
                raise
            for k in ("ta", "tb", "tper", "iavg"):
                if k not in m:
                    raise DcoMeasError("measure %s missing in %s" % (k, path))
            tper = m["tper"]
            if tper <= 0:
                raise DcoMeasError("non-positive period in %s" % path)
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
            power[key] = -m["iavg"] * vdd
    return out
