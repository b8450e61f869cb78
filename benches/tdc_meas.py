"""TDC characterization on transistors: the transfer (ones against stop-start phase), its step,
zero offset, span and DNL, the saturated and falling-edge windows, q's hold, and power at 250 MHz.

    measure(header, netlist, workdir, phase_lo=-100, phase_hi=100, phase_step=2, ...) -> dict

runs the plain deck benches/tdc.sp (the level spice/tdc.sp) once in `workdir` on the file it
includes, tdc_run.inc, which this module writes (`header`, the corner's models and parameters;
`netlist`, the .includes of the tdc_* leaves; the run's parameters; the start and stop
sequences), and
returns the figures tau_ps, zero_offset_ps, span_ps, dnl_max_lsb, tdc_power_uw, tdc_window_ok,
the counts bubbles and unresolved, edges_ps {k: phase where the count first reaches k} and rows
(kind, phase_ps, ones, bits q0..q15, clean). It raises RuntimeError when ngspice fails or a
figure is missing. The model work calls it with the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; benches/tdc.py is the command bench around it.

Phase is stop minus start (rising edges at the TDC's pins); positive is a late divided edge.
Definitions: edge k is the midpoint between the last phase reading fewer than k ones and the
first reading k or more; tau is (edge 16 - edge 1)/15; zero offset is the middle of code 8
((edge 8 + edge 9)/2); span is edge 16 - edge 1, the phase range that reads unsaturated; DNL is
each code's width (edge k+1 - edge k, k = 1..15) over tau, less 1, so its resolution is the
phase step over tau.

Time is compressed for the sweep: each point is one short reference cycle (start high for
HI_PS, then low until the lines have cleared). The lines forget their history within about 20
stage delays, so a short cycle reads as a 250 MHz one does. The saturated points and the falling
window (stop after the reference fell) use such slots too; one true 250 MHz cycle at the end
gives the power and checks that q holds through it.
"""
import math
import os
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "tdc.sp")   # the plain deck; it includes spice/tdc.sp

HI_PS = 320.0
EDGE_PS = 10.0       # 10-90 ramp of the start and stop sources
STOP_HI_PS = 250.0   # stop pulse width in the compressed slots: a balanced flop has 150 ps to resolve
FREF_PERIOD_PS = 4000.0
N_BITS = 16
OFS_PS = 0.371


def pwl_edges(edges, t_end):
    """edges: list of (time_ps, level 0/1) in order; returns PWL pairs in seconds/volts as text."""
    pts = [(0.0, 0)]
    level = 0
    for t, lv in edges:
        if lv == level:
            continue
        # OFS keeps PWL corners off round times (ngspice 45 aborted on one at exactly 8 ns)
        pts.append((t + OFS_PS, level))
        pts.append((t + OFS_PS + EDGE_PS / 0.8, lv))
        level = lv
    pts.append((t_end, level))
    # times on a 0.01 ps grid, written in full, so no two corners sit a rounding error apart
    return " ".join(f"{round(t, 2):.2f}e-12 {{{lv}*vdd}}" for t, lv in pts)


def plan(phases_ps, sat_low_ps, sat_high_ps, fall_ps):
    """Lays out the run. Returns (start_edges, stop_edges, reads, t_end, power_window).
    reads: list of (kind, phase_ps, read_time_ps)."""
    start, stop, reads = [], [], []
    t = 200.0
    for kind, plist in (("warm", [0.0, 0.0]), ("sweep", phases_ps), ("sat_low", sat_low_ps),
                        ("sat_high", sat_high_ps)):
        for ph in plist:
            # start rises at t0; stop rises at t0 + ph (ph may be negative: then start rises later).
            # The slot ends when the line has cleared (start fell HI_PS after t0; the falling edge
            # leaves the line within 260 ps at ss) and after the read.
            t0 = t + max(0.0, -ph) + 50.0
            start += [(t0, 1), (t0 + HI_PS, 0)]
            ts = t0 + ph
            stop += [(ts, 1), (ts + STOP_HI_PS, 0)]
            reads.append((kind, ph, ts + STOP_HI_PS + 100.0))
            t = max(t0 + HI_PS + 280.0, ts + STOP_HI_PS + 150.0)
    # the falling window in compressed slots too: start falls HI_PS after it rose, stop comes later
    for ph in fall_ps:
        t0 = t + 150.0
        start += [(t0, 1), (t0 + HI_PS, 0)]
        ts = t0 + ph
        stop += [(ts, 1), (ts + STOP_HI_PS, 0)]
        reads.append(("fall", ph, ts + STOP_HI_PS + 100.0))
        t = ts + STOP_HI_PS + 250.0
    # one true 250 MHz cycle at the zero phase for the power (the line and flops are at rest)
    t = math.ceil(t / 1000.0) * 1000.0 + 1000.0
    p0 = t
    start += [(t, 1), (t + FREF_PERIOD_PS / 2, 0)]
    stop += [(t, 1), (t + FREF_PERIOD_PS / 2, 0)]
    # q must hold from shortly after the stop edge to the next one: read it 300 ps after the
    # edge, just before the reference falls, and after the falling edge has run through the lines
    # with stop still high, and again with stop low
    for dt in (300.0, 1900.0, 2000.0 - 50.0 + 300.0, 3900.0):
        reads.append(("hold", 0.0, t + dt))
    t += FREF_PERIOD_PS
    # power over the whole cycle, from 100 ps before its edges
    pw = (p0 - 100.0, p0 + FREF_PERIOD_PS - 100.0)
    return start, stop, reads, t + 10.0, pw


def run_inc(header, netlist, start, stop, t_end, pw, step_ps, tmax_ps, mm=0, seed=None):
    """tdc_run.inc, what the plain deck benches/tdc.sp includes: the corner, the leaves, the
    run's parameters and the start and stop sequences."""
    lines = [
        "* tdc_run.inc for benches/tdc.sp, written by benches/tdc_meas.py",
        # ngspice keeps the first .option seed of a deck: a sample's seed goes before the header's
        f".option seed={seed}" if seed is not None else "* seed: the header's",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param mm={mm}",
        f".param tstep={step_ps}p tmax={tmax_ps}p tend={t_end*1e-12:.6e}",
        f".param pw0={pw[0]*1e-12:.6e} pw1={pw[1]*1e-12:.6e}",
        f"Vstart start 0 pwl({pwl_edges(start, t_end)})",
        f"Vstop stop 0 pwl({pwl_edges(stop, t_end)})",
    ]
    return "\n".join(lines) + "\n"


def _read_q(path):
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1:1 + N_BITS]


def measure(header, netlist, workdir, phase_lo=-100.0, phase_hi=100.0, phase_step=2.0,
            step_ps=1.0, tmax_ps=2.0, mm=0, vdd=None, phases=None, seed=None):
    os.makedirs(workdir, exist_ok=True)
    if phases is None:
        phases = list(np.arange(phase_lo, phase_hi + 1e-9, phase_step))
    phases = sorted(float(p) for p in phases)
    sat_low = [-400.0, -250.0]          # stop before start rises: the reference is low
    sat_high = [120.0, 160.0, 200.0]    # stop well after start rose, reference still high
    # stop after the reference's falling edge (HI_PS after its rise): just after, with the edge a
    # few taps in, and with the whole line low again
    fall = [HI_PS + 20.0, HI_PS + 60.0, HI_PS + 250.0]
    start, stop, reads, t_end, pw = plan(phases, sat_low, sat_high, fall)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write(f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    with open(os.path.join(workdir, "tdc_run.inc"), "w") as f:
        f.write(run_inc(os.path.abspath(header), os.path.abspath(netlist), start, stop, t_end, pw,
                        step_ps, tmax_ps, mm, seed))
    lpath = os.path.join(workdir, "tdc_char.log")
    qpath = os.path.join(workdir, "tdc_q.txt")
    if os.path.exists(qpath):
        os.remove(qpath)
    with open(lpath, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, stdout=lf,
                            stderr=subprocess.STDOUT).returncode
    text = open(lpath).read()
    bad = [l for l in text.splitlines()
           if ("error" in l.lower() and "model issue" not in l.lower()) or "failed" in l.lower()
           or "aborted" in l.lower() or "timestep too small" in l.lower()]
    if rc != 0 or bad or not os.path.exists(qpath):
        # no '=' in the message: signoff reads any x = y line as a figure
        raise RuntimeError(f"ngspice run failed (exit {rc}): {bad[:5]} (log {lpath})")
    eavg = None
    for l in text.splitlines():
        if l.strip().startswith("eavg") and "=" in l:
            eavg = float(l.split("=")[1].split()[0])
    if eavg is None:
        raise RuntimeError(f"measure eavg missing (log {lpath})")
    t, q = _read_q(qpath)
    if vdd is None:
        vdd = float(np.max(q))  # q swings rail to rail
    rows = []
    for kind, ph, tr in reads:
        k = np.searchsorted(t, tr * 1e-12)
        vals = q[min(k, len(t) - 1)]
        bits = [1 if v > vdd / 2 else 0 for v in vals]
        # a read is valid only if every output sits within 10 % of a rail
        clean = all(v < 0.1 * vdd or v > 0.9 * vdd for v in vals)
        rows.append({"kind": kind, "phase_ps": float(ph), "ones": sum(bits),
                     "bits": "".join(str(b) for b in bits), "clean": clean})
    return summarize(rows, eavg, pw)


def summarize(rows, eavg, pw):
    sw = [r for r in rows if r["kind"] == "sweep"]
    ph = np.array([r["phase_ps"] for r in sw])
    ones = np.array([r["ones"] for r in sw])
    # thermometer check: in the rising window the ones must be a run from q0 (bubbles counted)
    bubbles = sum(1 for r in sw if r["bits"].rstrip("0").count("0") > 0)
    # code transitions: phase where the count first reaches k (midpoint between samples)
    edges = {}
    for k in range(1, N_BITS + 1):
        idx = np.nonzero(ones >= k)[0]
        if len(idx) and idx[0] > 0:
            edges[k] = 0.5 * (ph[idx[0] - 1] + ph[idx[0]])
    ks = sorted(edges)
    inner = [k for k in ks if 1 <= k <= N_BITS]
    widths = np.diff([edges[k] for k in inner])  # width of codes inner[0]..inner[-2]
    tau = (edges[inner[-1]] - edges[inner[0]]) / (inner[-1] - inner[0]) if len(inner) > 1 else float("nan")
    dnl = widths / tau - 1.0 if len(widths) else np.array([float("nan")])
    zero = 0.5 * (edges[8] + edges[9]) if 8 in edges and 9 in edges else float("nan")
    span = edges[N_BITS] - edges[1] if 1 in edges and N_BITS in edges else float("nan")
    ok = True
    for r in rows:
        if r["kind"] == "sat_low":
            ok &= r["ones"] == 0 and r["clean"]
        elif r["kind"] == "sat_high":
            ok &= r["ones"] == N_BITS and r["clean"]
        elif r["kind"] == "fall":
            ok &= r["bits"][0] == "0" and r["clean"]
    hold = [r for r in rows if r["kind"] == "hold"]
    ok &= bool(hold) and all(r["bits"] == hold[0]["bits"] and r["clean"] for r in hold)
    power_uw = eavg / ((pw[1] - pw[0]) * 1e-12) * 1e6
    return {
        "tau_ps": tau,
        "zero_offset_ps": zero,
        "span_ps": span,
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "tdc_power_uw": power_uw,
        "tdc_window_ok": 1 if ok else 0,
        "bubbles": bubbles,
        # sweep reads with an output not yet within 10 % of a rail 250 ps after the stop edge
        # (a flop balanced on its input; the logic reads 2 ns later)
        "unresolved": sum(1 for r in sw if not r["clean"]),
        "edges_ps": edges,
        "rows": rows,
    }


def write_csv(result, path):
    with open(path, "w") as f:
        f.write("kind,phase_ps,ones,bits,clean\n")
        for r in result["rows"]:
            f.write(f"{r['kind']},{r['phase_ps']:.2f},{r['ones']},{r['bits']},{int(r['clean'])}\n")
