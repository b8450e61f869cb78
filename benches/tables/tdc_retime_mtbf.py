#!/usr/bin/env python3
"""RETIME's first flop on the edge of metastability: its regeneration time constant tau and its
window Tw, the inputs of the flop count (tools/tdc_size mtbf).

  python3 benches/tables/tdc_retime_mtbf.py [corner] [fck_hz]     (default: ss 5e9)

A one-edge deck (ck rises once; the reference falls at a chosen time) runs the retime leaf
(spice/retime.sp) at the corner of the locked limits. Bisection on the reference's edge finds the
balance point t_m where flop 1 (node q1) can go either way; clock-to-q against the distance d
from it follows tcq = a - tau ln(d), fitted over d = 1e-13..1e-17 s. Then
  Tw = 2 exp((a - tcq0)/tau)   (tcq0: clock-to-q with the data 60 ps early),
  tsu = the data lead over the clock where tcq has grown 10 %,
and the failure rate for f_data events a second is f_data fck Tw exp(-S/tau) after S of extra
resolution time. Prints the figures as name = value and the tdc_size command. One ngspice at a
time, one thread; scratch in build/tdc_tables/retime/. Exits non-zero when a run fails.
"""
import math
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tdc_gen import header  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
T_CK = 600e-12  # ck rises here (15 ps ramp, mid-rail at 607.5 ps), after uic settling


def deck(hdr, td):
    return f"""* retime flop 1 at the edge of metastability
{hdr}.param mm=0
.include {ROOT}/spice/retime.sp
* uic: the keepers are bistable at DC and the tight tolerances fail the operating point;
* the run starts from 0 V and settles long before the clock edge
.option reltol=1e-5 method=gear
Vdd vdd 0 {{vdd}}
Vref ref 0 pwl(0 {{vdd}} {td:.18e} {{vdd}} {td + 20e-12:.18e} 0)
* ck high first (the slaves take the settled 0), low from 215 ps (the masters follow d1), then
* the edge under test
Vck ck 0 pwl(0 {{vdd}} 200p {{vdd}} 215p 0 {T_CK:.6e} 0 {T_CK + 15e-12:.6e} {{vdd}})
Xret ref ck ckr vdd 0 retime
.tran 0.1p 1300p 0 0.5p uic
.control
run
meas tran tq when v(xret.q1)=0.5*vdd rise=1 td=600p
meas tran qend find v(xret.q1) at=1290p
quit
.endc
.end
"""


def run(work, hdr, td):
    p = os.path.join(work, "m.sp")
    open(p, "w").write(deck(hdr, td))
    out = subprocess.run(["ngspice", "-b", "m.sp"], cwd=work, capture_output=True, text=True)
    log = out.stdout + out.stderr
    if out.returncode != 0 or "aborted" in log or "too small" in log:
        raise RuntimeError(f"ngspice failed at td={td:.6e}")
    qend = tq = None
    for l in log.splitlines():
        if l.startswith("qend"):
            qend = float(l.split("=")[1].split()[0])
        if l.startswith("tq") and "=" in l and "failed" not in l.lower():
            try:
                tq = float(l.split("=")[1].split()[0])
            except ValueError:
                tq = None
    if qend is None:
        raise RuntimeError(f"no qend at td={td:.6e}")
    return qend, tq


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss"
    fck = float(sys.argv[2]) if len(sys.argv) > 2 else 5e9
    lim = tomllib.load(open(os.path.join(ROOT, "signoff", "lomvar.limits.toml"), "rb"))
    c = [x for x in lim["corner"] if x["name"] == corner][0]
    hdr = header(c)
    vdd = c["vdd"]
    work = os.path.join(ROOT, "build", "tdc_tables", "retime")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    ck_mid = T_CK + 7.5e-12
    # early: q1 resolves high; late: q1 stays low
    early, late = ck_mid - 120e-12, ck_mid + 60e-12
    qe, _ = run(work, hdr, early)
    ql, _ = run(work, hdr, late)
    if not (qe > 0.9 * vdd and ql < 0.1 * vdd):
        raise RuntimeError(f"bracket failed: q1 {qe:.3f} early, {ql:.3f} late")
    for _ in range(60):
        mid = 0.5 * (early + late)
        q, _ = run(work, hdr, mid)
        if q > 0.5 * vdd:
            early = mid
        else:
            late = mid
        if late - early < 1e-19:
            break
    tm = early
    _, tcq0_abs = run(work, hdr, tm - 60e-12)
    tcq0 = tcq0_abs - ck_mid
    ds, ts = [], []
    for e in range(13, 18):
        q, tq = run(work, hdr, tm - 10.0 ** (-e))
        if tq is None or q < 0.5 * vdd:
            continue
        ds.append(10.0 ** (-e))
        ts.append(tq - ck_mid)
    if len(ds) < 3:
        raise RuntimeError("too few resolved points for the fit")
    slope, a = np.polyfit(np.log(ds), ts, 1)
    tau = -slope
    tw = 2.0 * math.exp((a - tcq0) / tau)
    d10 = math.exp((a - 1.1 * tcq0) / tau)
    tsu = (ck_mid - tm) + d10
    # data edge = the reference's mid-rail crossing (10 ps after td)
    print(f"corner = {corner}")
    for d, t in zip(ds, ts):
        print(f"  d {d:.0e} s: tcq {t * 1e12:.2f} ps")
    print(f"retime_tau_ps = {tau * 1e12:.3f}")
    print(f"retime_tw_ps = {tw * 1e12:.4g}")
    print(f"retime_tcq0_ps = {tcq0 * 1e12:.2f}")
    print(f"retime_tsu_ps = {tsu * 1e12:.2f}")
    print(f"balance point: reference mid-rail {(tm + 10e-12 - ck_mid) * 1e12:.2f} ps from ck mid-rail")
    print(f"tdc_size mtbf {tau:.4e} {tw:.4e} {tcq0:.4e} {tsu:.4e} {fck:g} 250e6 3.156e13")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        print(f"tdc_retime_mtbf: {e}", file=sys.stderr)
        sys.exit(1)
