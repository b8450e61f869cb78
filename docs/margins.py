#!/usr/bin/env python3
"""The margins table: every row of the specification at every corner, at wires = 1 and wires = 2.

Reads the two sign-off runs' spec/values.csv (row, where, value, unit, ...) and the locked limits
(signoff/lomvar.limits.toml: each row's min or max, stretch, corners) and writes a Markdown table:
the limit, then at each wire load the figure and its margin, then how the margin moved (wires = 2
minus wires = 1). The margin is the distance to the limit on the passing side, in the row's unit
(figure - min, or max - figure): negative is a miss. A figure the run did not give is '-' with the
reason the runs' report gives ('not run' where the bench ran no such corner).

    python3 docs/margins.py --w1 W-1=RUN1/spec/values.csv [M-3=OTHER/spec/values.csv ...] \
        --w2 W-1=RUN2/spec/values.csv [...] [--out docs/margins.md] [--splice README.md docs/datasheet.md]

PATH is a values.csv, or a run folder (signoff's --out folder, holding spec/BENCH/CORNER/command.log):
from a folder each row's figure (`BENCH.NAME` in the limits) is read from the bench's output at each
corner, leaving out a bench run whose output says it FAILED or was NOT RUN (signoff took no value
from it). signoff's values.csv leaves out every corner of a row that failed to give a value at any
corner, so a folder gives the corners that did.
Each of --w1 and --w2 takes one or more NAME=PATH: the first run gives every figure it has; a later
run gives only the figures the earlier ones lack (a corner whose bench failed there), and such a
figure carries its run's name in brackets. The column heads name the first run.

--splice replaces the text between the lines `<!-- margins:begin -->` and `<!-- margins:end -->`
in each file given (which must hold both lines) with the table. The output says it is generated,
by this script, from which runs.
"""
import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "lomvar.limits.toml")
BEGIN, END = "<!-- margins:begin -->", "<!-- margins:end -->"


def read_folder(path, lim):
    import re
    out = {}
    for row in lim["spec"]:
        bench, fig = row["figure"].split(".", 1)
        for c in lim["corner"]:
            log = os.path.join(path, "spec", bench, c["name"], "command.log")
            if not os.path.isfile(log):
                continue
            text = open(log, errors="replace").read()
            if re.search(r"\bFAILED\b|\bNOT RUN\b", text):
                continue
            m = re.findall(r"(?m)^%s = (\S+)\s*$" % re.escape(fig), text)
            if m:
                out[(row["name"], c["name"])] = (float(m[-1]), "")
    return out


def read_runs(specs, lim):
    """[(name, path)] -> {(row, corner): (value, run name)}, the first run first."""
    out, names = {}, []
    for spec in specs:
        if "=" not in spec:
            sys.exit("margins: give NAME=PATH, not %r" % spec)
        name, path = spec.split("=", 1)
        names.append(name)
        vals = read_folder(path, lim) if os.path.isdir(path) else read_values(path)
        for k, (v, _) in vals.items():
            if k not in out:
                out[k] = (v, name)
    if not out:
        sys.exit("margins: the values files hold no figures")
    return out, names


def read_values(path):
    out = {}
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            if r.get("value", "") == "":
                continue
            out[(r["row"], r["where"])] = (float(r["value"]), r.get("unit", ""))
    return out


def fmt(v):
    if v is None:
        return "-"
    if v == int(v) and abs(v) < 1e9:
        return "%d" % v
    a = abs(v)
    if a < 1e-2:
        return "%.3g" % v
    return ("%.4g" % v) if a < 100 else ("%.1f" % v)


def margin(row, v):
    if v is None:
        return None
    if "min" in row:
        return v - row["min"]
    return row["max"] - v


def cell(v, run, first):
    if v is None:
        return "-"
    return fmt(v) if run == first else "%s (%s)" % (fmt(v), run)


def table(lim, v1, v2, n1, n2):
    corners = [c["name"] for c in lim["corner"]]
    lines = [
        "| row | limit | corner | wires = 1 (%s) | margin | wires = 2 (%s) | margin | margin moved |" % (n1, n2),
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in lim["spec"]:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        limit = ("<= %s" % fmt(row["max"])) if "max" in row else (">= %s" % fmt(row["min"]))
        unit = row.get("unit", "")
        if unit:
            limit += " " + unit
        for c in row.get("corners", corners):
            a, ra = v1.get((row["name"], c), (None, ""))
            b, rb = v2.get((row["name"], c), (None, ""))
            ma, mb = margin(row, a), margin(row, b)
            moved = (mb - ma) if (ma is not None and mb is not None) else None
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
                name, limit, c, cell(a, ra, n1), fmt(ma), cell(b, rb, n2), fmt(mb),
                ("%+.4g" % moved) if moved is not None else "-"))
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--w1", required=True, nargs="+", help="NAME=PATH of wires = 1 values, first run first")
    ap.add_argument("--w2", required=True, nargs="+", help="NAME=PATH of wires = 2 values, first run first")
    ap.add_argument("--out")
    ap.add_argument("--splice", nargs="*", default=[])
    a = ap.parse_args()
    with open(LIMITS, "rb") as fh:
        lim = tomllib.load(fh)
    v1, names1 = read_runs(a.w1, lim)
    v2, names2 = read_runs(a.w2, lim)
    body = table(lim, v1, v2, names1[0], names2[0])
    head = ("<!-- generated by docs/margins.py from runs %s (wires = 1) and %s (wires = 2); "
            "edit the script, not the table -->\n" % (", ".join(dict.fromkeys(names1)),
                                                         ", ".join(dict.fromkeys(names2))))
    text = head + body
    if a.out:
        with open(a.out, "w") as fh:
            fh.write(text)
    for path in a.splice:
        s = open(path).read()
        if BEGIN not in s or END not in s:
            sys.exit("margins: %s has no %s ... %s lines" % (path, BEGIN, END))
        pre, rest = s.split(BEGIN, 1)
        _, post = rest.split(END, 1)
        with open(path, "w") as fh:
            fh.write(pre + BEGIN + "\n" + text + END + post)
    if not a.out and not a.splice:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
