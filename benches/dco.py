#!/usr/bin/env python3
"""DCO bench (signoff command bench, one corner a run).

Measures the level spice/dco.sp through $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the plain deck
benches/dco.sp (benches/dco_meas.py writes the points file it includes and reads its results:
trap, 50 steps a cycle, ph0 loaded by a stand-in of the output buffer's first stage, ckd by
2 fF x cscale). The DCO runs from two ideal sources of its own: vreg at the header's vref (the
regulator's output; ring, banks, drivers, first stages) and vdd at the header's vdd (ckd's and
the dummies' second stages, and the logic level of en and the code bits).
  0. The switched-off coarse units' nets: one settling run at SETTLE_CODE (benches/model_meas.py:
     coarse 32, fine 0) for SETTLE_S (30 ns) from 0 V, at 32 steps a cycle (dco_meas.settle_vxoff),
     gives their settled voltage vxoff; every transient below starts every switched-off unit's
     net there (the ring in the loop has run long before it is read) and every switched-on
     unit's net at its ring node's stopped level. The drift points take the corner's vxoff too.
  1. every coarse code at fine 0 and fine 63: (0, 0) and (0, 63) one transient each (as before:
     1.5 periods of start-up, one period from ph0's first crossing), the other 126 in stepped
     transients (dco_meas.measure_stepped): each transient starts from the stopped ring at its
     first point's code and steps the code through points of expected periods within 1.1 of each
     other, at one step (1/50 of the shortest), no step switching off more than 3 coarse units
     (a bigger carry starts a transient from the settled start); each point holds its bits' ramp
     (10 steps), 0.75 period of settling, then one period read from the first crossing of any
     ring node;
  2. the fine curve (fine 8, 16, ..., 56; 0 and 63 from 1) at the bands nearest 2.5, 3.75 and
     5.0 GHz, stepped the same way (a band a transient);
  3. at the band nearest 5.0 GHz, fine 32: df/dT (+-5 C), df/dvreg (vref +-1 %, vdd held) and
     df/dvdd (vdd +-1 %, vreg held), one transient a point as before (dco_meas.measure).
Prints: fmin_ghz fmax_ghz overlap_min_pct step_7_8_pct step_15_16_pct step_31_32_pct kfine_mhz
fine_range_units dfdt_ppm_c dfdv_pct_pct dfdvdd_pct_pct power_mw_5g vxoff_mv.
  dfdv_pct_pct    percent of frequency per percent of vreg (vref +-1 %, vdd held)
  dfdvdd_pct_pct  percent of frequency per percent of vdd (vdd +-1 %, vreg held)
  power_mw_5g     the DCO's power at the 5 GHz band, fine 32: its vreg and vdd supplies summed
                  (ring, banks, drivers, ckd buffer with 2 fF, dummies; not the ph0 stand-in),
                  over the point's measured period in its stepped transient
  vxoff_mv        the settled voltage of the switched-off coarse units' nets
Writes $SIGNOFF_DIR/dco_table.csv (coarse, fine, f_ghz for every point at the corner's own
temperature and supplies) and dco_drift.csv; dco_runs/dco_points.csv has one line a point and
run (a stepped run's points are tagged segN).
Exits non-zero when any simulation or measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_meas as dm  # noqa: E402
from model_meas import SETTLE_CODE, SETTLE_S  # noqa: E402  (the model's settling run's code and length)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINE_CURVE = (0, 8, 16, 24, 32, 40, 48, 56, 63)
DT = 5.0      # C each side
DV = 0.01     # share of vref (vreg) or of vdd each side


def band_nearest(f, target):
    """Band whose fine range's middle is nearest the target."""
    return min(range(64), key=lambda c: abs(0.5 * (f[(c, 0)] + f[(c, 63)]) - target))


def main():
    wd = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    levels = [os.path.join(ROOT, "spice", "dco.sp")]
    temp = dm.header_value(header, "temp")
    vdd = dm.header_value(header, "vdd")
    vref = dm.header_value(header, "vref")
    run = os.path.join(wd, "dco_runs")

    # 0. the switched-off coarse units' nets, settled (the long run at 20 steps a cycle)
    st = dm.settle_vxoff(os.path.join(wd, "dco_settle"), header, netlist, levels, SETTLE_CODE, SETTLE_S)
    vx = st["vxoff"]
    sys.stderr.write("dco bench: settling run at coarse %d fine %d, %.0f ns at %.2f ps: off units' nets "
                     "%.4f %.4f %.4f V; period %.3f ps from rest (50 steps a cycle), %.3f ps settled "
                     "at the settling run's step\n"
                     % (SETTLE_CODE[0], SETTLE_CODE[1], SETTLE_S * 1e9, st["step"] * 1e12, st["vx"][0],
                        st["vx"][1], st["vx"][2], st["tper"] * 1e12, st["tper_settled"] * 1e12))

    # 1. every coarse code at fine 0 and fine 63: (0, 0) and (0, 63) one run each (their periods
    # and the settling run's at coarse 32 set the first expected periods), then the rest stepped
    t32 = st["tper"]
    f = dm.measure([(0, 0), (0, 63)], run, header, netlist, levels, t_guess=0.3 * t32, vxoff=vx)
    pts = [(c, k) for c in range(1, 64) for k in (0, 63)]
    known = dict(f)
    known[(32, 0)] = 1.0 / t32
    seglog = []
    f.update(dm.measure_stepped(pts, run, header, netlist, levels, known=known, vxoff=vx, log=seglog))

    # 2. fine curves at the bands nearest 2.5, 3.75 and 5.0 GHz: fine 8..56 stepped up from each
    # band's own start (fine changes alone)
    bands = {t: band_nearest(f, t * 1e9) for t in (2.5, 3.75, 5.0)}
    pts = [(c, k) for c in sorted(set(bands.values())) for k in FINE_CURVE if (c, k) not in f]
    # expected periods: linear in the fine code between the band's two ends
    guess = {(c, k): 1 / f[(c, 0)] + (1 / f[(c, 63)] - 1 / f[(c, 0)]) * k / 63.0 for (c, k) in pts}
    pw = {}
    f.update(dm.measure_stepped(pts, run, header, netlist, levels, power=pw, known=f, vxoff=vx,
                                log=seglog, guess=guess))
    for n, seg, step, tstop, var, secs in seglog:
        sys.stderr.write("dco bench: stepped run %d: %d points from (%d, %d), step %.3f ps, %.3f ns, "
                         "variant %d, %.1f s\n" % (n, len(seg), seg[0][0], seg[0][1], step * 1e12,
                                                   tstop * 1e9, var, secs))

    # 3. drift near 5 GHz: band nearest 5.0 GHz, fine 32 (one run a point, as before)
    c5 = bands[5.0]
    drift = [(c5, 32, {"temp": temp - DT}), (c5, 32, {"temp": temp + DT}),
             (c5, 32, {"vref": vref * (1 - DV)}), (c5, 32, {"vref": vref * (1 + DV)}),
             (c5, 32, {"vdd": vdd * (1 - DV)}), (c5, 32, {"vdd": vdd * (1 + DV)})]
    fd = dm.measure(drift, run, header, netlist, levels, known={(c5, 32): f[(c5, 32)]}, vxoff=vx)

    # figures
    with open(os.path.join(wd, "dco_table.csv"), "w") as fh:
        fh.write("coarse,fine,f_ghz\n")
        for (c, k) in sorted(f):
            fh.write("%d,%d,%.6f\n" % (c, k, f[(c, k)] / 1e9))
    with open(os.path.join(wd, "dco_drift.csv"), "w") as fh:
        fh.write("coarse,fine,temp_c,vreg_v,vdd_v,f_ghz\n")
        fh.write("%d,32,%g,%g,%g,%.6f\n" % (c5, temp, vref, vdd, f[(c5, 32)] / 1e9))
        for key, v in sorted(fd.items()):
            d = dict(key[2:])
            fh.write("%d,%d,%g,%g,%g,%.6f\n" % (key[0], key[1], d.get("temp", temp), d.get("vref", vref),
                                               d.get("vdd", vdd), v / 1e9))

    fmin = min(f.values())
    fmax = max(f.values())
    lo, hi = 2.5e9, 5.0e9
    overlaps = []
    for c in range(63):
        a_hi, a_lo = f[(c, 0)], f[(c, 63)]
        b_hi, b_lo = f[(c + 1, 0)], f[(c + 1, 63)]
        serves = (a_lo <= hi and a_hi >= lo) or (b_lo <= hi and b_hi >= lo)
        if serves:
            overlaps.append(100.0 * (b_hi - a_lo) / (a_hi - a_lo))
    if not overlaps:
        raise dm.DcoMeasError("no coarse band reaches into 2.5..5.0 GHz")

    def step(c):
        return 100.0 * (f[(c, 0)] - f[(c + 1, 0)]) / f[(c, 0)]

    kfine = (f[(c5, 24)] - f[(c5, 40)]) / 16.0
    unit = 0.5 * (f[(max(c5 - 1, 0), 0)] - f[(min(c5 + 1, 63), 0)]) if 0 < c5 < 63 else \
        abs(f[(c5, 0)] - f[(c5 + (1 if c5 == 0 else -1), 0)])
    f0 = f[(c5, 32)]
    dfdt = (fd[(c5, 32, ("temp", temp + DT))] - fd[(c5, 32, ("temp", temp - DT))]) / (2 * DT) / f0 * 1e6
    dfdv = ((fd[(c5, 32, ("vref", vref * (1 + DV)))] - fd[(c5, 32, ("vref", vref * (1 - DV)))]) / f0 * 100) \
        / (2 * DV * 100)
    dfdvdd = ((fd[(c5, 32, ("vdd", vdd * (1 + DV)))] - fd[(c5, 32, ("vdd", vdd * (1 - DV)))]) / f0 * 100) \
        / (2 * DV * 100)
    figs = [
        ("fmin_ghz", fmin / 1e9),
        ("fmax_ghz", fmax / 1e9),
        ("overlap_min_pct", min(overlaps)),
        ("step_7_8_pct", step(7)),
        ("step_15_16_pct", step(15)),
        ("step_31_32_pct", step(31)),
        ("kfine_mhz", kfine / 1e6),
        ("fine_range_units", (f[(c5, 0)] - f[(c5, 63)]) / unit),
        ("dfdt_ppm_c", dfdt),
        ("dfdv_pct_pct", dfdv),
        ("dfdvdd_pct_pct", dfdvdd),
        ("power_mw_5g", pw[(c5, 32)] * 1e3),
        ("vxoff_mv", vx * 1e3),
    ]
    for name, v in figs:
        print("%s = %.6g" % (name, v))
    sys.stderr.write("dco bench: bands nearest 2.5/3.75/5.0 GHz: %s; f(c5,32) %.4f GHz\n"
                     % (bands, f0 / 1e9))


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any failure of a run or a measure fails the bench
        # no '=' on stderr: signoff reads any x = y line as a figure
        sys.stderr.write("dco bench failed: %s\n" % str(e).replace("=", " "))
        sys.exit(1)
