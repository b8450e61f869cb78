#!/usr/bin/env python3
"""Writes tests/cases/model_tt/: a tt-shaped corner data folder for the loop model.

It stands in for the corner folder that benches/model.py measures, until that bench runs. Every
figure comes from the first cut's measured notes (Lomvar DCO design note, "Measured"; TDC design
note, transfer and retiming; divider design note, "Measured"), none from a new simulation:

- DCO: f(c, k) = F0 / (1 + (c (1 + b c) + r w(k/63)) / c0), w(x) = x + a x (1 - x).
  F0 = 8.309 GHz (code 0, fine 0); c0, b, r from band 8 (5.165 GHz at fine 0, 4.703 at fine 63)
  and fmin 1.308 GHz (63, 63); a = 0.064 gives 8.4 MHz/LSB over the first eight fine codes and 6.4
  over the last seven, as measured. Carries come out at 4.97 / 3.55 / 2.26 % (measured 4.91 /
  3.56 / 2.34 %).
- Drift, an estimate shaped from the measured -1113 ppm/C and 1.58 %/% of supply at the 5 GHz band:
  +100 C scales F0 by 1 - 0.1113 and the fine range by 1.03. The supply tables are the DCO's at
  its own supply vreg = vref -+ 1 % (0.6138 and 0.6262 V about tt's 0.620 V, vdd held): F0 by
  1 -+ 0.0158 and the fine range by 1 +- 0.004 (the fine cells' weight moves a little against the
  coarse units, M3; the first cut's supply figure taken for vreg, an estimate).
- Regulator: the first cut of spice/ldo.sp as the model bench's development run measured it at tt
  (2026-12-21, loaded as the DCO at coarse 9, fine 16: 74.6 uA and 388 uA/V; the cell has moved on
  since, so these are test inputs, not its figures): vreg 0.619395 / 0.619644 / 0.619796 V at vdd
  0.665 / 0.700 / 0.735 V; the response to a 70 mV step, mean over each 4 ns from the step,
  +0.333 then +0.400 mV (rise) and -0.235, -0.390, -0.400 mV (fall), held after; vreg's noise
  137, 54, 22, 11.8, 7.4, 5.85, 5.23, 4.97, 4.2, 4.06 nV/sqrt(Hz) at 1, 3, 10, 30, 100, 300 kHz,
  1, 10, 100, 125 MHz (vref's 100 nV/sqrt(Hz) included); start-up settled 0.355 us after vdd's
  ramp.
"""
import math
import os
import sys

F0 = 8.309e9
A_SHAPE = 0.064
FINE_PTS = [0, 8, 16, 24, 32, 40, 48, 56, 63]
# tt TDC thresholds (ps): the k-th tap has risen when dt > TH[k-1] (TDC design note, transfer sweep)
TH = [-55.5, -49.5, -40.5, -34.5, -28.5, -19.5, -13.5, -7.5,
      1.5, 7.5, 16.5, 22.5, 31.5, 37.5, 43.5, 52.5]


def shape(x):
    return x + A_SHAPE * x * (1.0 - x)


def fit():
    """c0, b, r from f(8,0), f(8,63) and f(63,63)."""
    def solve(b):
        c8 = 8 * (1 + 8 * b)
        c0 = c8 / (F0 / 5.165e9 - 1)
        r = c0 * (F0 / 4.703e9 - 1) - c8
        c63 = 63 * (1 + 63 * b)
        return c0, r, F0 / (1 + (c63 + r) / c0)
    lo, hi = -0.01, 0.01
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if solve(mid)[2] > 1.308e9:
            lo = mid
        else:
            hi = mid
    b = 0.5 * (lo + hi)
    c0, r, _ = solve(b)
    return c0, b, r


def freq(c, k, c0, b, r, fscale=1.0, rscale=1.0):
    return F0 * fscale / (1 + (c * (1 + b * c) + r * rscale * shape(k / 63.0)) / c0)


def write_dco(path, c0, b, r, fscale, rscale):
    bands = []
    for target in (2.5e9, 3.75e9, 5.0e9):
        bands.append(min(range(64), key=lambda c: abs(freq(c, 32, c0, b, r, fscale, rscale) - target)))
    with open(path, "w") as fh:
        fh.write("coarse,fine,f_hz\n")
        for c in range(64):
            for k in (0, 63):
                fh.write(f"{c},{k},{freq(c, k, c0, b, r, fscale, rscale):.6e}\n")
        for c in bands:
            for k in FINE_PTS[1:-1]:
                fh.write(f"{c},{k},{freq(c, k, c0, b, r, fscale, rscale):.6e}\n")
    return bands


def tdc_q(dt):
    """The 16 flop outputs for dt = divided rising edge - reference rising edge (ps).

    Tap k has seen an edge when the stop comes more than TH[k] after it (zero phase at 8 ones).
    From this rise: taps below risen(dt) are high, less those the fall at +2000 ps has reached.
    Before -1000 ps the stop falls in the previous cycle's falling window (the reference fell
    at dt + 2000 = 0): the taps it has not reached yet are still high.
    """
    def risen(d):
        return sum(1 for t in TH if d > t)
    if dt >= -1000.0:
        lo, hi = risen(dt - 2000.0), risen(dt)
    else:
        lo, hi = risen(dt + 2000.0), 16
    q = 0
    for i in range(lo, hi):
        q |= 1 << i
    return q


def write_tdc(path):
    pts = set()
    for x in range(-2000, 2001, 10):
        pts.add(x)
    for x in range(-150, 151):
        pts.add(x)
    for x in range(1850, 2001):
        pts.add(x)
    for x in range(-2000, -1849):
        pts.add(x)
    with open(path, "w") as fh:
        fh.write("dt_ps,q\n")
        for x in sorted(pts):
            fh.write(f"{x},{tdc_q(float(x))}\n")


def write_regulator(out):
    """The regulator's test inputs (docstring): ldo.csv, ldo_step.csv, ldo_noise.csv."""
    with open(os.path.join(out, "ldo.csv"), "w") as fh:
        fh.write("name,value\nvdd_lo_v,0.665\nvdd_hi_v,0.735\nvreg_at_vdd_lo_v,0.619395\n"
                 "vreg_at_vdd_v,0.619644\nvreg_at_vdd_hi_v,0.619796\nstep_dvdd_v,0.07\n"
                 "startup_settle_ns,355\n")
    up = [0.333e-3, 0.400e-3]
    dn = [-0.235e-3, -0.390e-3, -0.400e-3]
    with open(os.path.join(out, "ldo_step.csv"), "w") as fh:
        fh.write("t_ns,dvreg_up_v,dvreg_dn_v\n")
        for i in range(251):
            fh.write("%d,%.4e,%.4e\n" % (4 * i, up[min(i, len(up) - 1)], dn[min(i, len(dn) - 1)]))
    pts = [(1e3, 137), (3e3, 54), (1e4, 22), (3e4, 11.8), (1e5, 7.4), (3e5, 5.85), (1e6, 5.23),
           (1e7, 4.97), (1e8, 4.2), (1.25e8, 4.06)]
    with open(os.path.join(out, "ldo_noise.csv"), "w") as fh:
        fh.write("f_hz,svreg_v2_hz\n")
        for f, nv in pts:
            fh.write("%.4e,%.4e\n" % (f, (nv * 1e-9) ** 2))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.path.dirname(__file__), "..", "..", "tests", "cases", "model_tt")
    os.makedirs(out, exist_ok=True)
    c0, b, r = fit()
    print(f"fit c0 {c0:.4f} b {b:.6f} r {r:.4f}")
    bands = write_dco(os.path.join(out, "dco_nom.csv"), c0, b, r, 1.0, 1.0)
    print("bands nearest 2.5, 3.75, 5.0 GHz:", bands)
    write_dco(os.path.join(out, "dco_hot.csv"), c0, b, r, 1 - 0.1113, 1.03)
    write_dco(os.path.join(out, "dco_vlo.csv"), c0, b, r, 1 - 0.0158, 1.004)
    write_dco(os.path.join(out, "dco_vhi.csv"), c0, b, r, 1 + 0.0158, 0.996)
    write_tdc(os.path.join(out, "tdc.csv"))
    with open(os.path.join(out, "delays.csv"), "w") as fh:
        fh.write("name,value\ndiv_delay_ps,21.04\ndiv_latency_cycles,1\nretime_cycles,2\n"
                 "retime_delay_ps,52\ntdc_tau_ps,7.21\nretime_aperture_ps,0\nretime_fall_cycles,2\n"
                 "retime_fall_delay_ps,52\nretime_fall_aperture_ps,0\n"
                 "tdc_tau_line_ps,7.21\ntdc_tau_line_ramp_ps,8.00\ntdc_tau_line_vlo_ps,7.79\n"
                 "tdc_tau_line_vhi_ps,6.63\n")
    with open(os.path.join(out, "noise.csv"), "w") as fh:
        fh.write("name,value\nwhite_fm_dbc_1mhz,-80\nflicker_corner_hz,1e6\nf_meas_hz,5e9\n")
    with open(os.path.join(out, "corner.csv"), "w") as fh:
        fh.write("name,temp_c,vdd_v,temp_ramp_end_c,vreg_v,vreg_lo_v,vreg_hi_v\n"
                 "tt,25,0.700,125,0.620,0.6138,0.6262\n")
    write_regulator(out)


if __name__ == "__main__":
    main()
