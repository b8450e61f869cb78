#!/usr/bin/env python3
"""Draws the datasheet's plots from bench runs (the PNGs beside this file are its output).

  python3 docs/plots/plot.py --dco-table RUN/dco_table.csv --loop-dir RUN --label "what ran"

--dco-table: the DCO bench's table at one corner (benches/dco.py writes dco_table.csv into its run
folder): coarse, fine, f_ghz. Draws dco_tuning_<corner>.png: every coarse band at fine 0 and 63
and the fine curves measured.
--loop-dir: a run folder of the loop bench (benches/loop.py: loop.dat, loop.sp). Draws
lock_transient.png: the output frequency cycle by cycle (from clk_out's rising edges), the TDC
error of each fresh sample and the lock flag.

Each plot names the run folder it came from in its title. Needs matplotlib.
"""
import argparse
import csv
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def dco_plot(path, corner, out, label):
    rows = [(int(r["coarse"]), int(r["fine"]), float(r["f_ghz"])) for r in csv.DictReader(open(path))]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    codes = sorted({c for c, _, _ in rows})
    f0 = {c: f for c, fi, f in rows if fi == 0}
    f63 = {c: f for c, fi, f in rows if fi == 63}
    band = [c for c in codes if c in f0 and c in f63]
    ax.vlines(band, [f63[c] for c in band], [f0[c] for c in band], color="tab:blue", lw=2,
              label="band: fine 63 .. fine 0")
    curves = {}
    for c, fi, f in rows:
        curves.setdefault(c, []).append((fi, f))
    for c, pts in curves.items():
        if len(pts) > 3:
            pts.sort()
            ax.plot([c + fi / 63.0 for fi, _ in pts], [f for _, f in pts], "k.-", ms=3, lw=0.8)
    ax.axhspan(2.5, 5.0, color="tab:green", alpha=0.08, label="2.5-5.0 GHz")
    ax.set_xlabel("coarse code (fine curves drawn across one code)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"DCO tuning, {corner} (run: {label})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def loop_plot(run, out, label):
    deck = open(os.path.join(run, "loop.sp")).read()
    vdd = float(re.search(r"^Vsdco vdco 0 (\S+)", deck, re.M).group(1))
    t_run = 32.5e-9
    t, clk, locked, ckr, ebus = [], [], [], [], []
    with open(os.path.join(run, "loop.dat")) as fh:
        for ln in fh:
            p = ln.split()
            try:
                v = [float(x) for x in p]
            except ValueError:
                continue
            t.append(v[0]); clk.append(v[1]); locked.append(v[3]); ckr.append(v[11]); ebus.append(v[13])

    def ups(y):
        out = []
        for i in range(1, len(t)):
            a, b = y[i - 1] - vdd / 2, y[i] - vdd / 2
            if a < 0 <= b:
                out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
        return out

    e = ups(clk)
    ft = [(a + b) / 2 * 1e9 for a, b in zip(e, e[1:])]
    fv = [1e-9 / (b - a) for a, b in zip(e, e[1:])]
    import bisect
    errs, last = [], None
    for tc in ups(ckr):
        w = int(round(ebus[min(bisect.bisect_left(t, tc + 2e-9), len(t) - 1)]))
        cnt, ee = w >> 8, w & 0x1F
        ee = ee - 32 if ee & 0x10 else ee
        if last is not None and cnt != last and tc > t_run + 4.5e-9:
            errs.append((tc * 1e9, ee))
        last = cnt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    a1.plot(ft, fv, lw=0.6)
    a1.axhline(5.0, color="k", lw=0.5, ls="--")
    a1.set_ylabel("output frequency (GHz)")
    a1.set_ylim(min(fv[len(fv) // 10:]) - 0.05, max(fv[len(fv) // 10:]) + 0.05)
    a1.grid(alpha=0.3)
    a1.set_title(f"Whole transistor loop, N = 20, tt (run: {label})", fontsize=9)
    a2.step([x for x, _ in errs], [y for _, y in errs], where="post", lw=0.8, label="TDC error (LSB)")
    a2.plot([x * 1e9 for x in t[::50]], [4 * v / vdd for v in locked[::50]], lw=0.8, label="lock flag x4")
    a2.set_xlabel("time (ns)")
    a2.set_ylabel("LSB")
    a2.grid(alpha=0.3)
    a2.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dco-table")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--loop-dir")
    ap.add_argument("--label", default="", help="the run that made the data, for the titles")
    a = ap.parse_args()
    if not (a.dco_table or a.loop_dir):
        ap.error("give --dco-table and/or --loop-dir")
    if a.dco_table:
        dco_plot(a.dco_table, a.corner, os.path.join(HERE, f"dco_tuning_{a.corner}.png"),
                 a.label or a.dco_table)
    if a.loop_dir:
        loop_plot(a.loop_dir, os.path.join(HERE, "lock_transient.png"), a.label or a.loop_dir)


if __name__ == "__main__":
    main()
