#!/usr/bin/env python3
"""Small check of the output buffer OBUF (spice/obuf.sp), a signoff command bench.

An ideal 50 % clock with ring-node edges (PULSE, 35 ps from rail to rail, 0..vreg: the ring
swings to the DCO's regulated supply) drives `in`; `out` carries 20 fF (an ideal capacitor, so
{20f*cscale}). OBUF's first stage runs on vreg, an ideal source at the header's vref, the later
stages on vdd. Nominal devices (mm = 0) at 2.5 and 5.0 GHz, then mismatch samples (mm = 1, seeds
1..SEEDS, each its own run) at both. Duty is the high time over the period at vdd/2, averaged
over the last 8 periods.

Figures (stdout):
  obuf_duty_2g5_pct, obuf_duty_5g_pct    nominal duty at 2.5 and 5.0 GHz
  obuf_power_uw_5g                       supply power at 5.0 GHz, nominal (20 fF included), its
                                         vreg and vdd supplies summed
  obuf_delay_ps                          in rising (vreg/2) to out rising (vdd/2), 5.0 GHz, nominal
  obuf_edge_ps                           out 20-80 % rise time, 5.0 GHz, nominal
  obuf_mm_duty_lo_pct, obuf_mm_duty_hi_pct
                                         mean -/+ 3 sigma of the duty over the seeds, worst of
                                         the two frequencies (the plan's target: 47..53)
  obuf_mm_seeds                          number of mismatch samples
This is the buffer alone on an ideal input; the duty rows of the specification are judged
on the DCO + OBUF buffer bench (benches/buffer.py). The deck is the plain benches/obuf_check.sp;
this script writes only what it includes (obuf_run.inc) and reads the waveform it writes.
Exits non-zero if a simulation fails.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngrun import run_deck  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "obuf_check.sp")   # the plain deck

HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
RUNDIR = os.environ.get("SIGNOFF_DIR")
VDD = None    # the header's vdd and vref (main)
VREF = None
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
SEEDS = int(os.environ.get("OBUF_SEEDS", "20"))
EDGE = 35e-12
PERIODS = 12


def fail(msg):
    # no '=' on stderr: signoff reads any x = y line as a figure
    print("obuf_check.py: " + msg.replace("=", " "), file=sys.stderr, flush=True)
    sys.exit(2)


def run(f_hz, mm, seed):
    per = 1.0 / f_hz
    name = f"obuf_f{f_hz/1e9:.2f}_mm{mm}_s{seed}".replace(".", "p")
    t_stop = 0.2e-9 + PERIODS * per
    text = "\n".join([
        f"* obuf_run.inc for benches/obuf_check.sp: {f_hz/1e9:.2f} GHz, mm {mm}, seed {seed}",
        # ngspice keeps the FIRST .option seed of a deck: ours goes before the header's
        f".option seed={seed}",
        f'.include "{os.path.abspath(HEADER)}"',
        f'.include "{os.path.abspath(NETLIST)}"',
        f".param mm={mm}",
        f".param per={per:.6e} tstep={per/200:.4e} tstop={t_stop:.6e}",
    ]) + "\n"
    with open(os.path.join(RUNDIR, "obuf_run.inc"), "w") as fh:
        fh.write(text)
    wave = os.path.join(RUNDIR, "obuf_wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    rc, bad = run_deck(RUNDIR, DECK, name)
    if rc != 0 or bad:
        fail(f"ngspice failed on {name}: exit {rc} {bad[:3]}")
    if not os.path.exists(wave):
        fail(f"{name}: no waveform written")
    os.replace(wave, os.path.join(RUNDIR, name + ".txt"))
    d = np.loadtxt(os.path.join(RUNDIR, name + ".txt"))
    if d.ndim != 2 or d[-1, 0] < t_stop * 0.999:
        fail(f"{name}: simulation ended early")
    return d, per


def cross(t, x, level, rising):
    b = x > level
    i = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def measure(f_hz, mm, seed):
    d, per = run(f_hz, mm, seed)
    t, vin, vout, idd, ireg = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    h = VDD / 2
    r, fl = cross(t, vout, h, True), cross(t, vout, h, False)
    r = r[-9:]
    if len(r) < 9:
        fail(f"{f_hz/1e9:.2f} GHz, mm {mm}, seed {seed}: too few output edges ({len(r)})")
    duties = []
    for a, b in zip(r[:-1], r[1:]):
        f = fl[(fl > a) & (fl < b)]
        if len(f) != 1:
            fail("output glitch")
        duties.append((f[0] - a) / (b - a))
    out = {"duty": 100 * float(np.mean(duties))}
    if mm == 0:
        rin = cross(t, vin, VREF / 2, True)
        k = np.searchsorted(rin, r[-1]) - 1
        out["delay_ps"] = (r[-1] - rin[k]) * 1e12
        m = (t >= r[0]) & (t <= r[-1])
        trap = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
        out["power_uw"] = (VDD * trap(-idd[m], t[m]) + VREF * trap(-ireg[m], t[m])) / (r[-1] - r[0]) * 1e6
        r2, r8 = cross(t, vout, 0.2 * VDD, True), cross(t, vout, 0.8 * VDD, True)
        out["edge_ps"] = (r8[-1] - r2[r2 < r8[-1]][-1]) * 1e12
    return out


def main():
    if not (HEADER and NETLIST and RUNDIR):
        fail("run through signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are needed")
    global VREF, VDD
    with open(HEADER) as fh:
        hdr = fh.read()
    m = re.search(r"(?im)^\.param\s+vref\s*=\s*(\S+)", hdr)
    if not m:
        fail("the corner header has no vref")
    VREF = float(m.group(1))
    m = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", hdr)
    if not m:
        fail("the corner header has no vdd")
    VDD = float(m.group(1))   # the header's, the deck's own supply
    with open(os.path.join(RUNDIR, ".spiceinit"), "w") as fh:
        fh.write(f"set num_threads=1\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    n25 = measure(2.5e9, 0, 1)
    n5 = measure(5.0e9, 0, 1)
    lo, hi = 100.0, 0.0
    for f in (2.5e9, 5.0e9):
        ds = np.array([measure(f, 1, s)["duty"] for s in range(1, SEEDS + 1)])
        m, sd = ds.mean(), ds.std(ddof=1)
        print(f"obuf: {f/1e9:.1f} GHz mismatch duty mean {m:.3f} % sigma {sd:.3f} % "
              f"min {ds.min():.3f} max {ds.max():.3f}", file=sys.stderr)
        lo, hi = min(lo, m - 3 * sd), max(hi, m + 3 * sd)
    print(f"obuf_duty_2g5_pct = {n25['duty']:.3f}")
    print(f"obuf_duty_5g_pct = {n5['duty']:.3f}")
    print(f"obuf_power_uw_5g = {n5['power_uw']:.2f}")
    print(f"obuf_delay_ps = {n5['delay_ps']:.2f}")
    print(f"obuf_edge_ps = {n5['edge_ps']:.2f}")
    print(f"obuf_mm_duty_lo_pct = {lo:.3f}")
    print(f"obuf_mm_duty_hi_pct = {hi:.3f}")
    print(f"obuf_mm_seeds = {SEEDS}")


if __name__ == "__main__":
    main()
