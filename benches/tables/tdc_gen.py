#!/usr/bin/env python3
"""Generates the TDC's sizing tables: runs benches/tables/tdc_dly_sweep.sp at each corner of the
locked limits (signoff/lomvar.limits.toml) and writes benches/tables/tdc_dly_<corner>.csv
(corner, nf, cl_ff, clk, tau_fall_ps, tau_rise_ps), read by tools/tdc_size.

  python3 benches/tables/tdc_gen.py [corner ...]     (from the project's root; default: all)

One ngspice at a time, one thread; scratch in build/tdc_tables/. Exits non-zero when a run fails.
"""
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLES = os.path.join(ROOT, "benches", "tables")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def header(c):
    p = c["params"]
    return "\n".join([
        f"* {c['name']}",
        f".include {PDK}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ] + [f".param {k}={v}" for k, v in p.items()]) + "\n"


def run(c, work):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    deck = os.path.join(work, f"sweep_{c['name']}.sp")
    with open(deck, "w") as f:
        f.write(header(c))
        f.write(open(os.path.join(ROOT, "spice", "tdc_saff.sp")).read())
        f.write(open(os.path.join(TABLES, "tdc_dly_sweep.sp")).read())
    out = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=work,
                         capture_output=True, text=True)
    log = out.stdout + out.stderr
    open(deck[:-3] + ".log", "w").write(log)
    bad = [l for l in log.splitlines() if l.lower().startswith("error") or "aborted" in l
           or "too small" in l]
    rows = []
    for l in log.splitlines():
        if l.startswith("row "):
            _, nf, cl, ck, tf, tr = l.split()
            rows.append((int(nf), float(cl) * 1e15, int(ck), float(tf) * 1e12, float(tr) * 1e12))
    if out.returncode != 0 or bad or len(rows) != 18:
        raise RuntimeError(f"{c['name']}: sweep failed ({bad[:3]}, {len(rows)} rows)")
    path = os.path.join(TABLES, f"tdc_dly_{c['name']}.csv")
    with open(path, "w") as f:
        f.write("corner,nf,cl_ff,clk,tau_fall_ps,tau_rise_ps\n")
        for nf, cl, ck, tf, tr in rows:
            f.write(f"{c['name']},{nf},{cl:g},{ck},{tf:.3f},{tr:.3f}\n")
    return path


def main():
    lim = tomllib.load(open(os.path.join(ROOT, "signoff", "lomvar.limits.toml"), "rb"))
    want = sys.argv[1:]
    for c in lim["corner"]:
        if want and c["name"] not in want:
            continue
        print(run(c, os.path.join(ROOT, "build", "tdc_tables")))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        print(f"tdc_gen: {e}", file=sys.stderr)
        sys.exit(1)
