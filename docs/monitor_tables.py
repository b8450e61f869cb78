#!/usr/bin/env python3
"""Tables of the monitor's characterization (the loop model's task `monchar`) for docs/monitor.md
and docs/datasheet.md.

    python3 docs/monitor_tables.py --label RUN NAME=FOLDER ... [--splice docs/monitor.md docs/datasheet.md]

Each FOLDER holds what `lomvar_model --task monchar` (or `--task all`) wrote: monchar.csv, and its
figures (`name = number` lines) in figures.txt beside it or in ../command.log of a model bench run.
NAME is the column's name (e.g. w1-tt). Without --splice the tables go to stdout. With it, the
detection and summary tables replace what stands between `<!-- monchar:begin -->` and
`<!-- monchar:end -->`, and the compact table between `<!-- monchar-short:begin -->` and
`<!-- monchar-short:end -->`, in each file that has the markers (a file with neither fails).
A missing file, column or figure fails the script.
"""
import argparse
import csv
import os
import re
import sys

SUMMARY = [
    "monchar_min_err_always_pct", "monchar_max_err_never_pct", "monchar_min_err_always_held_pct",
    "monchar_max_err_never_held_pct", "monchar_min_err_always_closed_pct",
    "monchar_max_err_never_closed_pct", "monchar_races_to_flag_max_0p3",
    "monchar_races_to_flag_max_0p5", "monchar_races_to_flag_max_1", "monchar_margin_0p5_counts",
    "monchar_false_flags", "monchar_windows_judged", "monchar_false_flags_chg",
    "monchar_windows_discarded_chg", "monchar_ratio_changes", "monchar_blind_ratio_us_max",
    "monchar_blind_ratio_windows_max", "monchar_ratio_flag_us_max", "monchar_ratio_flag_windows_max",
    "monchar_ratio_band_misses", "monchar_hops", "monchar_hop_windows_judged",
    "monchar_hop_windows_discarded", "monchar_hop_false_flags", "monchar_hop_flags_unlocked",
    "monchar_hop_lock_losses", "monchar_hop_search_moves", "monchar_hop_trials",
    "monchar_hop_races_to_flag_max",
]


def fail(msg):
    print(f"monitor_tables: {msg}", file=sys.stderr)
    sys.exit(1)


def read_run(folder):
    path = os.path.join(folder, "monchar.csv")
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    need = ("n", "mode", "error_pct", "share_flagged", "races_to_flag_max", "count_min", "count_max")
    if not rows or any(k not in rows[0] for k in need):
        fail(f"{path}: empty or without the columns {need}")
    figs = {}
    for cand in (os.path.join(folder, "figures.txt"), os.path.join(folder, "..", "command.log")):
        if os.path.isfile(cand):
            for ln in open(cand):
                m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
                if m:
                    figs[m.group(1)] = float(m.group(2))
            break
    else:
        fail(f"{folder}: no figures.txt or ../command.log with the task's figures")
    missing = [k for k in SUMMARY if k not in figs]
    if missing:
        fail(f"{folder}: figures missing: {', '.join(missing)}")
    return rows, figs


def fmt(x):
    return "%d" % x if x in (0, 1) else ("%.3f" % x).rstrip("0").rstrip(".")


def cases(rows, mode, err):
    sel = [r for r in rows if r["mode"] == mode and abs(float(r["error_pct"]) - err) < 1e-9]
    if not sel:
        fail(f"no {mode} case at {err} %")
    return sel


def share_range(sel):
    sh = [float(r["share_flagged"]) for r in sel]
    lo, hi = min(sh), max(sh)
    return fmt(lo) if lo == hi else f"{fmt(lo)}-{fmt(hi)}"


def detection_table(runs):
    names = [n for n, _, _ in runs]
    out = ["| mode | error % | " + " | ".join(names) + " |", "|---|---:|" + "---|" * len(names)]
    errs = sorted({float(r["error_pct"]) for r in runs[0][1]})
    for mode in ("held", "closed"):
        for e in errs:
            cells = []
            for _, rows, _ in runs:
                sel = cases(rows, mode, e)
                rc = max(int(float(r["races_to_flag_max"])) for r in sel)
                cmin = min(int(r["count_min"]) for r in sel)
                cmax = max(int(r["count_max"]) for r in sel)
                cells.append(f"{share_range(sel)}; {rc}; {cmin}-{cmax}")
            out.append(f"| {mode} | {e:+g} | " + " | ".join(cells) + " |")
    return out


def summary_table(runs):
    names = [n for n, _, _ in runs]
    out = ["| figure | " + " | ".join(names) + " |", "|---|" + "---:|" * len(names)]
    for k in SUMMARY:
        out.append(f"| `{k}` | " + " | ".join("%.4g" % f[k] for _, _, f in runs) + " |")
    return out


def short_table(runs):
    """One row a mode: the share flagged over every corner, wire load and N, at each error."""
    errs = sorted({float(r["error_pct"]) for r in runs[0][1]})
    out = ["| DCO error (%) | " + " | ".join(f"{e:+g}" for e in errs) + " |",
           "|---|" + "---|" * len(errs)]
    for mode, what in (("held", "loop held (CTRL = run, manual)"),
                       ("closed", "loop running, the error beyond the fine range")):
        cells = []
        for e in errs:
            sel = [r for _, rows, _ in runs for r in cases(rows, mode, e)]
            cells.append(share_range(sel))
        out.append(f"| {what}: share of races flagged | " + " | ".join(cells) + " |")
    cells = []
    for e in errs:
        sel = [r for _, rows, _ in runs for m in ("held", "closed") for r in cases(rows, m, e)]
        flagged = [int(float(r["races_to_flag_max"])) for r in sel if float(r["share_flagged"]) == 1]
        cells.append(str(max(flagged)) if flagged else "-")
    out.append("| races from the onset to the flag, worst where every race flags | " + " | ".join(cells) + " |")
    return out


def splice(path, tag, lines, label):
    text = open(path).read()
    b, e = f"<!-- {tag}:begin -->", f"<!-- {tag}:end -->"
    if b not in text:
        return False
    if e not in text:
        fail(f"{path}: {b} without {e}")
    head, rest = text.split(b, 1)
    _, tail = rest.split(e, 1)
    note = f"<!-- generated by docs/monitor_tables.py from run {label}; edit the script, not the table -->"
    open(path, "w").write(head + b + "\n" + note + "\n" + "\n".join(lines) + "\n" + e + tail)
    return True


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--label", required=True, help="the run that made the folders")
    ap.add_argument("--splice", nargs="+", metavar="FILE")
    ap.add_argument("runs", nargs="+", metavar="NAME=FOLDER")
    a = ap.parse_args()
    runs = []
    for arg in a.runs:
        if "=" not in arg:
            fail(f"{arg}: not NAME=FOLDER")
        name, folder = arg.split("=", 1)
        rows, figs = read_run(folder)
        runs.append((name, rows, figs))
    long_lines = (["### Detection", "",
                   "Each cell: share of judged complete races flagged (the range over N = 10, 15, 20); worst races",
                   "to flag over N and the 8 onsets (99: none within 5 windows); the counts seen in the complete windows.",
                   ""] + detection_table(runs) + ["", "### Summary figures", ""] + summary_table(runs))
    short = short_table(runs)
    if not a.splice:
        print("\n".join(long_lines + [""] + short))
        return
    for path in a.splice:
        done = [splice(path, "monchar", long_lines, a.label), splice(path, "monchar-short", short, a.label)]
        if not any(done):
            fail(f"{path}: no monchar markers")


if __name__ == "__main__":
    main()
