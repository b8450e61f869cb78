#!/usr/bin/env python3
"""Draws the datasheet's plots from bench run folders (the PNGs beside this file are its output).

  python3 docs/plots/plot.py --label "the run" [--outdir DIR] [--dco-dir RUN [--corner C]]
      [--loop-dir RUN] [--phase-noise RUN] [--relock RUN] [--compare-dir RUN] [--monitor RUN...]

Each option draws one plot from what the bench wrote into its run folder; give any of them. Every
title carries --label (name the run: command, corner, date, session). The PNGs go to --outdir
(default: this folder). A given folder whose files are missing, unreadable or short stops the
script with a message and exit status 1; nothing given is exit status 2.

--dco-dir RUN (or --dco-table RUN/dco_table.csv): the DCO bench (benches/dco.py) at one corner,
  dco_table.csv `coarse,fine,f_ghz`. Draws dco_tuning_<corner>.png: every coarse band from fine 63
  to fine 0 and the fine curves measured. The corner is --corner, else the first line of the
  folder's header.spice (`* tt`).
--loop-dir RUN: the loop bench (benches/loop.py, the deck benches/loop.sp as copied into RUN). Reads
  vdd from header.spice (`.param vdd=`), N, tstop and tw0 from loop_param.inc, the `run` write's
  time from loop_regs.vec (the last CTRL write with run set), and loop.dat's columns from the
  `wrdata loop.dat` line of RUN/loop.sp. Draws lock_transient.png: the output frequency cycle by
  cycle from clk_out's rising edges, the TDC error of each fresh sample (the E_RB read-back, as
  the bench reads it) and the lock flag, against time from the `run` write.
--phase-noise RUN: the model bench's folder (or its model_out/): phase_noise.csv, which
  lomvar_model writes in its jitter task (N = 20), `f_hz,L_<source>_dbc_hz,...`. Draws
  phase_noise_by_source.png: L(f) of each source alone and of all together, the 10 kHz-100 MHz
  band of the jitter figure marked. A model estimate, and titled so.
--relock RUN: the model bench's folder (or its model_out/): relock.csv `condition,from,to,relock_ns`
  (110 ratio pairs a condition: cal, and after the temperature ramp and at each supply step when
  the drift task ran). Draws relock.png: one heatmap of the relock time a condition.
--compare-dir RUN: the compare bench's folder (benches/model.py --compare: compare/traj_model.csv,
  or step.csv as the bench falls back to, and compare/transistors/traj_tr.csv, `t_ns,f_ghz`, time
  from the RATIO write). Adds to relock.png the transistor and model trajectories of the 19 -> 20
  step on one axis (relock.png holds only these when --relock is not given).
--dco-wires RUN1 RUN2: the DCO bench at tt at wires = 1 and at wires = 2 (`-D wires=2`), each a run
  folder with dco_table.csv. Draws dco_tuning_wires_tt.png: each coarse band's span (fine 63 to
  fine 0) at both wire loads side by side, and the fine curves measured, with the band-by-band
  ratio f(wires = 2) / f(wires = 1) on a second axis.
--monitor RUN...: folders of the model's monchar task (lomvar_model --task monchar, or a model
  bench folder with model_out/), monchar.csv `n,mode,error_pct,...,share_flagged,...` in each.
  Draws monitor.png: the share of judged races that flag against the signed DCO error, one curve
  a mode (held solid, closed dashed) and N, one panel a folder (titled with the folder's name),
  the flag threshold (+-5 of 2,048 counts) and the always-flag point (+-6) marked.

Needs matplotlib and numpy; imports benches/loop.py and benches/loopdeck.py (no simulation runs).
"""
import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop as lb  # noqa: E402  (the loop bench: fresh_errors)
import loopdeck as ld  # noqa: E402  (register map, wrdata reader, crossings)

SIZE = (6.4, 4.0)   # inches at dpi 100: 640 x 400 pixels
DPI = 100


class PlotError(Exception):
    pass


def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    if not os.access(path, os.R_OK):
        raise PlotError(f"{path}: unreadable")
    return path


def read_csv(path, columns, text=("condition",)):
    """Rows of a CSV as dicts of floats (the `text` columns kept as strings); every column in
    `columns` must be there and numeric."""
    with open(need_file(path), newline="") as fh:
        rd = csv.DictReader(fh)
        missing = [c for c in columns if c not in (rd.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)} (header {rd.fieldnames})")
        rows = []
        for k, r in enumerate(rd, start=2):
            try:
                rows.append({c: (r[c] if c in text else float(r[c])) for c in rd.fieldnames})
            except (TypeError, ValueError):
                raise PlotError(f"{path}, line {k}: not a number: {r}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows, rd.fieldnames


def params(path):
    """`.param name=value` lines (plain numbers only) of a SPICE include."""
    out = {}
    for ln in open(need_file(path)):
        m = re.match(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", ln, re.I)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def header_corner(run):
    """The corner's name from the first line of the run folder's header.spice (`* tt`)."""
    path = os.path.join(run, "header.spice")
    if os.path.isfile(path):
        m = re.match(r"^\*\s*(\w+)", open(path).readline())
        if m:
            return m.group(1)
    return None


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    print(f"# wrote {out}", file=sys.stderr)


# ---------------------------------------------------------------------------------------------
# 1. DCO tuning

def dco_plot(path, corner, out, label):
    rows, _ = read_csv(path, ("coarse", "fine", "f_ghz"))
    rows = [(int(r["coarse"]), int(r["fine"]), r["f_ghz"]) for r in rows]
    f0 = {c: f for c, fi, f in rows if fi == 0}
    f63 = {c: f for c, fi, f in rows if fi == 63}
    band = sorted(c for c in f0 if c in f63)
    if not band:
        raise PlotError(f"{path}: no coarse code measured at both fine 0 and fine 63")
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.vlines(band, [f63[c] for c in band], [f0[c] for c in band], color="tab:blue", lw=2,
              label="band: fine 63 .. fine 0")
    curves = {}
    for c, fi, f in rows:
        curves.setdefault(c, []).append((fi, f))
    drawn = False
    for c, pts in sorted(curves.items()):
        if len(pts) > 3:
            pts.sort()
            ax.plot([c + fi / 63.0 for fi, _ in pts], [f for _, f in pts], "k.-", ms=3, lw=0.8,
                    label=None if drawn else "fine curve (drawn across one code)")
            drawn = True
    ax.axhspan(2.5, 5.0, color="tab:green", alpha=0.08, label="2.5-5.0 GHz")
    ax.set_xlabel("coarse code")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"DCO tuning, {corner}\n(run: {label})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, out)


def dco_table(path):
    rows, _ = read_csv(path, ("coarse", "fine", "f_ghz"))
    f = {(int(r["coarse"]), int(r["fine"])): r["f_ghz"] for r in rows}
    band = sorted(c for (c, k) in f if k == 0 and (c, 63) in f)
    if not band:
        raise PlotError(f"{path}: no coarse code measured at both fine 0 and fine 63")
    return f, band


def dco_wires_plot(path1, path2, out, label):
    f1, b1 = dco_table(path1)
    f2, b2 = dco_table(path2)
    band = [c for c in b1 if c in b2]
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=DPI, sharex=True,
                                  gridspec_kw={"height_ratios": [3, 1]})
    for f, dx, col, name in ((f1, -0.15, "tab:blue", "wires = 1"), (f2, 0.15, "tab:red", "wires = 2")):
        ax.vlines([c + dx for c in band], [f[(c, 63)] for c in band], [f[(c, 0)] for c in band],
                  color=col, lw=1.6, label=f"{name}: band, fine 63 .. fine 0")
        curves = {}
        for (c, k), v in f.items():
            curves.setdefault(c, []).append((k, v))
        for c, pts in sorted(curves.items()):
            if len(pts) > 3:
                pts.sort()
                ax.plot([c + k / 63.0 for k, _ in pts], [v for _, v in pts], ".-", color=col, ms=2, lw=0.7)
    ax.axhspan(2.5, 5.0, color="tab:green", alpha=0.08, label="2.5-5.0 GHz")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"DCO tuning at tt, wire load x1 and x2\n(run: {label})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    for k, st in ((0, "o-"), (63, "s-")):
        ax2.plot(band, [f2[(c, k)] / f1[(c, k)] for c in band], st, ms=2, lw=0.8, label=f"fine {k}")
    ax2.set_ylabel("f(x2) / f(x1)")
    ax2.set_xlabel("coarse code")
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=7)
    save(fig, out)


# ---------------------------------------------------------------------------------------------
# 2. Lock transient of the transistor loop

def wrdata_vectors(deck, datname):
    """The vector names of the deck's `wrdata DATNAME v(a) v(b) ...` line, in column order."""
    lines = [ln for ln in open(need_file(deck)) if re.match(rf"^\s*wrdata\s+{re.escape(datname)}\s", ln)]
    if len(lines) != 1:
        raise PlotError(f"{deck}: {len(lines)} `wrdata {datname}` lines, want one")
    names = []
    for tok in lines[0].split()[2:]:
        m = re.fullmatch(r"v\((\w+)\)", tok, re.I)
        names.append(m.group(1).lower() if m else tok.lower())
    return names


def run_write_time(vec):
    """The `run` write: the last row of loop_regs.vec with reg_we set, the CTRL address and the run
    bit (bit 0 in both register maps) set. Columns: time rst_n reg_we reg_addr[0..3] reg_wdata[0..15]."""
    t_run = None
    for ln in open(need_file(vec)):
        p = ln.split()
        if not p or p[0].startswith("*"):
            continue
        if len(p) != 23:
            raise PlotError(f"{vec}: a row of {len(p)} fields, want 23: {ln.strip()}")
        try:
            t = float(p[0])
            b = [int(x.rstrip("s")) for x in p[1:]]
        except ValueError:
            raise PlotError(f"{vec}: not a vector row: {ln.strip()}") from None
        addr = sum(b[2 + i] << i for i in range(4))
        data = sum(b[6 + i] << i for i in range(16))
        if b[1] == 1 and addr == ld.ADDR["ctrl"] and data & 1:
            t_run = t
    if t_run is None:
        raise PlotError(f"{vec}: no CTRL write with the run bit set")
    return t_run


def loop_plot(run, out, label):
    hdr = params(os.path.join(run, "header.spice"))
    if "vdd" not in hdr:
        raise PlotError(f"{run}/header.spice: no `.param vdd=` line")
    vdd = hdr["vdd"]
    prm = params(os.path.join(run, "loop_param.inc"))
    missing = [k for k in ("tstop", "tw0", "ratio_n") if k not in prm]
    if missing:
        raise PlotError(f"{run}/loop_param.inc: no .param {', '.join(missing)}")
    n = int(prm["ratio_n"])
    t_run = run_write_time(os.path.join(run, "loop_regs.vec"))
    names = wrdata_vectors(os.path.join(run, "loop.sp"), "loop.dat")
    for want in ("clk_out", "locked", "ckr", "ebus"):
        if want not in names:
            raise PlotError(f"{run}/loop.sp: wrdata loop.dat writes no v({want}) ({' '.join(names)})")
    try:
        t, cols = ld.read_wrdata(need_file(os.path.join(run, "loop.dat")))
    except ld.BenchError as e:
        raise PlotError(str(e)) from None
    if len(cols) != len(names):
        raise PlotError(f"{run}/loop.dat: {len(cols)} vectors, loop.sp's wrdata line names {len(names)}")
    if t[-1] < prm["tstop"] * 0.9999:
        raise PlotError(f"{run}/loop.dat ends at {t[-1]:.4e} s, before tstop {prm['tstop']:.4e} s")
    v = dict(zip(names, cols))
    # output frequency, one value a DCO cycle, at the cycle's middle
    e = ld.crossings(t, v["clk_out"], vdd / 2)
    if len(e) < 100:
        raise PlotError(f"{run}/loop.dat: only {len(e)} rising edges of clk_out")
    ft = [((a + b) / 2 - t_run) * 1e9 for a, b in zip(e, e[1:])]
    fv = [1e-9 / (b - a) for a, b in zip(e, e[1:])]
    # TDC error of each fresh sample, read as the bench reads it
    ck_up = ld.crossings(t, v["ckr"], vdd / 2)
    errs = lb.fresh_errors(t, v["ebus"], ck_up, t_run + 4.5e-9, prm["tstop"] - 2.5e-9)
    if len(errs) < 2:
        raise PlotError(f"{run}/loop.dat: {len(errs)} fresh TDC samples after the run write")
    # lock flag as a step: its crossings of vdd/2
    up = ld.crossings(t, v["locked"], vdd / 2)
    dn = ld.crossings(t, v["locked"], vdd / 2, rising=False)
    lt, lv = [t[0]], [1 if v["locked"][0] > vdd / 2 else 0]
    for tc, s in sorted([(x, 1) for x in up] + [(x, 0) for x in dn]):
        lt.append(tc); lv.append(s)
    lt.append(t[-1]); lv.append(lv[-1])
    lt = [(x - t_run) * 1e9 for x in lt]

    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    a1.plot(ft, fv, lw=0.5, color="tab:blue")
    a1.axhline(n * ld.FREF / 1e9, color="k", lw=0.6, ls="--", label=f"N x 250 MHz = {n * ld.FREF / 1e9:g} GHz")
    after = [f for x, f in zip(ft, fv) if x > 0]
    lo, hi = min(after), max(after)
    a1.set_ylim(lo - 0.05 * (hi - lo) - 0.01, hi + 0.05 * (hi - lo) + 0.01)
    a1.set_ylabel("f out (GHz)", fontsize=8)
    a1.legend(fontsize=7, loc="lower right")
    a1.grid(alpha=0.3)
    corner = header_corner(run)
    a1.set_title(f"Transistor loop, N = {n}{', ' + corner if corner else ''}: frequency a DCO cycle, "
                 f"TDC error, lock\n(run: {label})", fontsize=8)
    a2.step([(x - t_run) * 1e9 for x, _ in errs], [y for _, y in errs], where="post", lw=0.8,
            color="tab:blue", label="TDC error, fresh samples (LSB)")
    a2.set_ylabel("TDC error (LSB)", fontsize=8)
    a2.set_xlabel("time from the `run` write (ns)", fontsize=8)
    a2.grid(alpha=0.3)
    b2 = a2.twinx()
    b2.step(lt, lv, where="post", color="tab:red", lw=0.9, label="lock flag")
    b2.set_ylim(-0.1, 1.6)
    b2.set_yticks([0, 1])
    b2.set_ylabel("locked", fontsize=8, color="tab:red")
    w0 = (prm["tw0"] - t_run) * 1e9
    for ax in (a1, a2):
        ax.axvspan(w0, (prm["tstop"] - t_run) * 1e9, color="tab:green", alpha=0.08)
        ax.tick_params(labelsize=7)
    b2.tick_params(labelsize=7)
    a2.set_xlim(max(-8.0, ft[0]), (prm["tstop"] - t_run) * 1e9)   # from the last preset writes
    h1, l1 = a2.get_legend_handles_labels()
    h2, l2 = b2.get_legend_handles_labels()
    a2.legend(h1 + h2, l1 + l2, fontsize=7, loc="upper right", title="shaded: last 32 cycles",
              title_fontsize=7)
    save(fig, out)


# ---------------------------------------------------------------------------------------------
# 3. Phase noise by source (model)

SOURCES = {
    "all": "total (all sources)",
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "reference": "reference (-150 dBc/Hz floor)",
    "regulator": "the DCO's regulator (vreg noise as FM)",
    "noiseless": "no analog noise (TDC quantization, dither)",
}


def model_out_dir(run):
    return os.path.join(run, "model_out") if os.path.isdir(os.path.join(run, "model_out")) else run


def pn_plot(run, out, label):
    path = os.path.join(model_out_dir(run), "phase_noise.csv")
    rows, fields = read_csv(path, ("f_hz",))
    srcs = [c for c in fields if c != "f_hz"]
    bad = [c for c in srcs if not re.fullmatch(r"L_\w+_dbc_hz", c)]
    if not srcs or bad:
        raise PlotError(f"{path}: want columns L_<source>_dbc_hz after f_hz, got {fields}")
    if "L_all_dbc_hz" not in srcs:
        raise PlotError(f"{path}: no total (L_all_dbc_hz)")
    if len(rows) < 10:
        raise PlotError(f"{path}: only {len(rows)} offsets")
    f = [r["f_hz"] for r in rows]
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for c in srcs:
        name = c[2:-len("_dbc_hz")]
        y = [r[c] for r in rows]
        if not all(math.isfinite(x) for x in y):
            raise PlotError(f"{path}: a value of {c} is not finite")
        total = name == "all"
        ax.semilogx(f, y, lw=1.8 if total else 1.0, color="k" if total else None,
                    ls="-" if total or name != "noiseless" else ":", label=SOURCES.get(name, name),
                    zorder=3 if total else 2)
    ax.axvspan(1e4, 1e8, color="tab:green", alpha=0.07, label="jitter band 10 kHz-100 MHz")
    for x in (1e4, 1e8):
        ax.axvline(x, color="tab:green", lw=0.8)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source at N = 20 (5 GHz): an estimate of the loop model\n(run: {label})",
                 fontsize=9)
    ax.grid(alpha=0.3, which="both")
    lo = min(r[c] for r in rows for c in srcs)
    hi = max(r[c] for r in rows for c in srcs)
    ax.set_ylim(lo - 0.3 * (hi - lo), hi + 0.05 * (hi - lo))     # room for the legend below
    ax.legend(fontsize=7, loc="lower left", ncol=2)
    save(fig, out)


# ---------------------------------------------------------------------------------------------
# 4. Relock (model) and the 19 -> 20 step (transistors and model)

CONDITIONS = {"cal": "calibrated", "ramp": "after T ramp", "vhi": "at 0.735 V", "vlo": "at 0.665 V"}
TIMEOUT_NS = 10000.0   # the model's LOCK_MAX (2,500 reference cycles): a relock not counted
STUCK_NS = 1e9         # the model's UNLOCKED_NS: no lock within 1 ms, the chain stopped there


def read_relock(run):
    path = os.path.join(model_out_dir(run), "relock.csv")
    rows, _ = read_csv(path, ("condition", "from", "to", "relock_ns"))
    by = {}
    for r in rows:
        a, b = int(r["from"]), int(r["to"])
        if not (10 <= a <= 20 and 10 <= b <= 20 and a != b):
            raise PlotError(f"{path}: pair {a} -> {b} is not two ratios 10..20")
        by.setdefault(r["condition"], {})[(a, b)] = r["relock_ns"]
    return path, by


def find_compare(run):
    """(traj_tr.csv, the model's trajectory) in the compare bench's folder or its compare/."""
    base = os.path.join(run, "compare") if os.path.isdir(os.path.join(run, "compare")) else run
    tr = next((p for p in (os.path.join(base, "transistors", "traj_tr.csv"), os.path.join(base, "traj_tr.csv"))
               if os.path.isfile(p)), None)
    md = next((p for p in (os.path.join(base, "traj_model.csv"), os.path.join(base, "step.csv"))
               if os.path.isfile(p)), None)
    if tr is None:
        raise PlotError(f"{run}: no traj_tr.csv (in compare/transistors/, transistors/ or the folder)")
    if md is None:
        raise PlotError(f"{base}: no traj_model.csv (nor the model's step.csv)")
    out = []
    for p in (tr, md):
        rows, _ = read_csv(p, ("t_ns", "f_ghz"))
        if len(rows) < 2:
            raise PlotError(f"{p}: fewer than 2 rows")
        out.append(([r["t_ns"] for r in rows], [r["f_ghz"] for r in rows]))
    return out


def relock_plot(relock_run, compare_run, out, label):
    conds = {}
    if relock_run:
        path, conds = read_relock(relock_run)
    traj = find_compare(compare_run) if compare_run else None
    nc = len(conds)
    if traj and nc:
        fig = plt.figure(figsize=(6.4, 5.0), dpi=DPI)
        gs = fig.add_gridspec(2, nc, height_ratios=[1.0, 0.9])
        hax = [fig.add_subplot(gs[0, k]) for k in range(nc)]
        tax = fig.add_subplot(gs[1, :])
    elif nc:
        fig, hax = plt.subplots(1, nc, figsize=(6.4, 4.0 if nc > 1 else 4.4), dpi=DPI, squeeze=False)
        hax, tax = list(hax[0]), None
    else:
        fig, tax = plt.subplots(figsize=SIZE, dpi=DPI)
        hax = []
    ratios = list(range(10, 21))
    cmap = plt.get_cmap("viridis").copy()
    cmap.set_bad("0.85")
    # colour scale over the pairs that relocked within the count; the others are marked
    ok_all = [v for c in conds.values() for v in c.values() if v < TIMEOUT_NS]
    vmax = max(ok_all) if ok_all else TIMEOUT_NS
    im = None
    for ax, (cond, pairs) in zip(hax, conds.items()):
        grid = [[float("nan")] * 11 for _ in ratios]
        for (a, b), ns in pairs.items():
            grid[a - 10][b - 10] = min(ns, vmax) if ns < STUCK_NS else float("nan")
        im = ax.imshow(grid, origin="lower", cmap=cmap, vmin=0, vmax=vmax, extent=(9.5, 20.5, 9.5, 20.5))
        for (a, b), ns in pairs.items():
            if ns >= STUCK_NS:
                ax.plot(b, a, "rx", ms=6)
            elif ns >= TIMEOUT_NS:
                ax.plot(b, a, "r+", ms=6)
        ok = [ns for ns in pairs.values() if ns < TIMEOUT_NS]
        worst = f"max {max(ok):.0f} ns" if ok else "none relocked"
        ax.set_title(f"{CONDITIONS.get(cond, cond)}: {len(pairs)}/110\n{worst}", fontsize=7)
        ax.set_xticks([10, 15, 20])
        ax.set_yticks([10, 15, 20])
        ax.tick_params(labelsize=7)
        ax.set_xlabel("to N", fontsize=7)
        if ax is hax[0]:
            ax.set_ylabel("from N", fontsize=7)
    if traj:
        (t1, f1), (t2, f2) = traj
        tax.plot(t1, f1, "o-", ms=2.5, lw=1.0, label="transistors (benches/loop.py --compare)")
        tax.plot(t2, f2, ".-", ms=2.0, lw=0.8, label="loop model (lomvar_model --task step)")
        tax.axvline(0, color="k", lw=0.6)
        for nn in (19, 20):
            tax.axhline(nn * ld.FREF / 1e9, color="0.5", lw=0.5, ls="--")
        tax.set_xlim(min(t1[0], 0) - 4, t1[-1] + 4)
        tax.set_xlabel("time from the ckr edge that takes RATIO = 20 (ns)", fontsize=7)
        tax.set_ylabel("f out, a reference cycle (GHz)", fontsize=7)
        tax.tick_params(labelsize=7)
        tax.grid(alpha=0.3)
        tax.legend(fontsize=7, loc="lower right")
        if not nc:
            tax.set_title(f"Ratio step 19 -> 20, transistors and model\n(run: {label})", fontsize=9)
    if nc:
        fig.suptitle("Loop model: relock time a ratio pair (+ over 10 us, x no lock: the chain stopped)"
                     f"{'; the 19 -> 20 step below' if traj else ''}\n(run: {label})", fontsize=8)
        fig.subplots_adjust(left=0.1, right=0.86, top=0.84 if traj else 0.8, bottom=0.1 if traj else 0.14,
                            wspace=0.3, hspace=0.45)
        # the colour bar in a column of its own, beside the heatmaps
        y0, y1 = hax[0].get_position().y0, hax[0].get_position().y1
        cax = fig.add_axes([0.89, y0, 0.02, y1 - y0])
        cb = fig.colorbar(im, cax=cax)
        cb.set_label("relock time (ns)", fontsize=7)
        cb.ax.tick_params(labelsize=7)
        fig.savefig(out, dpi=DPI)
        plt.close(fig)
        print(f"# wrote {out}", file=sys.stderr)
    else:
        save(fig, out)


# ---------------------------------------------------------------------------------------------
# 6. the monitor's characterization (model task monchar)

MON_COLS = ("n", "error_pct", "onsets", "races_judged", "share_flagged", "races_to_flag_mean", "races_to_flag_max")


def panel_name(run):
    """A panel's title: the folder's name (w1-tt), or for a sign-off run's model folder
    (build/signoff/lomvar-w1/spec/model/tt[/model_out]) the wire load and corner (w1-tt)."""
    parts = [p for p in os.path.normpath(run).split(os.sep) if p not in ("model_out", "spec", "model")]
    if parts and parts[-1] in ("tt", "ss", "ff"):
        wl = next((p.rsplit("-", 1)[-1] for p in reversed(parts) if re.match(r"^lomvar-w\d+$", p)), "")
        return f"{wl}-{parts[-1]}" if wl else parts[-1]
    return parts[-1] if parts else run


def monitor_plot(runs, out, label):
    tables = []
    for run in runs:
        rows, _ = read_csv(os.path.join(model_out_dir(run), "monchar.csv"), MON_COLS, text=("mode",))
        bad = [r for r in rows if r["mode"] not in ("held", "closed") or not 0 <= r["share_flagged"] <= 1]
        if bad:
            raise PlotError(f"{run}: monchar.csv row with an unknown mode or a share outside 0..1: {bad[0]}")
        tables.append((panel_name(run), rows))
    nc = min(3, len(tables))
    nr = (len(tables) + nc - 1) // nc
    fig, axs = plt.subplots(nr, nc, figsize=(SIZE[0] * 1.25, 2.2 * nr + 0.9), squeeze=False, sharex=True, sharey=True)
    colours = {10: "tab:blue", 15: "tab:green", 20: "tab:red"}
    for ax, (name, rows) in zip(axs.flat, tables):
        for mode, ls in (("held", "-"), ("closed", "--")):
            for n in sorted({int(r["n"]) for r in rows}):
                pts = sorted((r["error_pct"], r["share_flagged"]) for r in rows if r["mode"] == mode and int(r["n"]) == n)
                if pts:
                    ax.plot([p[0] for p in pts], [p[1] for p in pts], ls, marker=".", ms=3, lw=0.9,
                            color=colours.get(n, "k"), label=f"{mode}, N = {n}")
        for x in (5 / 2048 * 100, 6 / 2048 * 100):
            for sg in (-1, 1):
                ax.axvline(sg * x, color="0.6", lw=0.5, ls=":" if x < 0.27 else "-.")
        ax.set_xscale("symlog", linthresh=0.5, linscale=1.5)
        ax.set_xticks([-2, -1, -0.5, 0, 0.5, 1, 2])
        ax.set_xticklabels(["-2", "-1", "-0.5", "0", "0.5", "1", "2"])
        ax.set_ylim(-0.05, 1.05)
        ax.set_title(name, fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    for ax in axs.flat[len(tables):]:
        ax.axis("off")
    for ax in axs[-1]:
        ax.set_xlabel("DCO error (%, + fast)", fontsize=7)
    for ax in axs[:, 0]:
        ax.set_ylabel("share of races flagged", fontsize=7)
    h, lab = axs.flat[0].get_legend_handles_labels()
    fig.suptitle("Frequency monitor: share of judged races that flag (dotted: +-5 counts of 2,048, "
                 f"dash-dot: +-6)\n(run: {label})", fontsize=8)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.legend(h, lab, loc="lower center", ncol=6, fontsize=6, frameon=False)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    print(f"# wrote {out}", file=sys.stderr)


# ---------------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--label", required=True, help="the run that made the data, for every title")
    ap.add_argument("--outdir", default=HERE, help="where the PNGs go (default: docs/plots/)")
    ap.add_argument("--dco-dir", help="DCO bench run folder (dco_table.csv)")
    ap.add_argument("--dco-table", help="the DCO bench's dco_table.csv itself")
    ap.add_argument("--corner", help="corner name for dco_tuning_<corner>.png (default: header.spice)")
    ap.add_argument("--loop-dir", help="loop bench run folder")
    ap.add_argument("--phase-noise", help="model bench run folder (or its model_out/)")
    ap.add_argument("--relock", help="model bench run folder (or its model_out/)")
    ap.add_argument("--compare-dir", help="compare bench run folder (or its compare/)")
    ap.add_argument("--dco-wires", nargs=2, metavar=("RUN1", "RUN2"),
                    help="DCO bench run folders at tt, wires = 1 and wires = 2")
    ap.add_argument("--monitor", nargs="+", metavar="RUN_FOLDER",
                    help="folders of the model's monchar task (monchar.csv), one panel each")
    a = ap.parse_args()
    if not (a.dco_dir or a.dco_table or a.loop_dir or a.phase_noise or a.relock or a.compare_dir
            or a.dco_wires or a.monitor):
        ap.error("nothing to draw: give --dco-dir, --dco-wires, --loop-dir, --phase-noise, --relock, --compare-dir "
                 "or --monitor")
    if a.dco_dir and a.dco_table:
        ap.error("give --dco-dir or --dco-table, not both")
    for opt in ("dco_dir", "loop_dir", "phase_noise", "relock", "compare_dir"):
        d = getattr(a, opt)
        if d and not os.path.isdir(d):
            print(f"plot: --{opt.replace('_', '-')} {d}: no such folder", file=sys.stderr)
            sys.exit(1)
    for d in a.monitor or []:
        if not os.path.isdir(d):
            print(f"plot: --monitor {d}: no such folder", file=sys.stderr)
            sys.exit(1)
    os.makedirs(a.outdir, exist_ok=True)
    try:
        if a.dco_dir or a.dco_table:
            table = a.dco_table or os.path.join(a.dco_dir, "dco_table.csv")
            corner = a.corner or header_corner(os.path.dirname(os.path.abspath(table)))
            if not corner:
                raise PlotError(f"no corner for {table}: give --corner (no `* name` line in header.spice)")
            dco_plot(table, corner, os.path.join(a.outdir, f"dco_tuning_{corner}.png"), a.label)
        if a.dco_wires:
            dco_wires_plot(os.path.join(a.dco_wires[0], "dco_table.csv"),
                           os.path.join(a.dco_wires[1], "dco_table.csv"),
                           os.path.join(a.outdir, "dco_tuning_wires_tt.png"), a.label)
        if a.loop_dir:
            loop_plot(a.loop_dir, os.path.join(a.outdir, "lock_transient.png"), a.label)
        if a.phase_noise:
            pn_plot(a.phase_noise, os.path.join(a.outdir, "phase_noise_by_source.png"), a.label)
        if a.relock or a.compare_dir:
            relock_plot(a.relock, a.compare_dir, os.path.join(a.outdir, "relock.png"), a.label)
        if a.monitor:
            monitor_plot(a.monitor, os.path.join(a.outdir, "monitor.png"), a.label)
    except (PlotError, OSError) as e:
        print(f"plot: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
