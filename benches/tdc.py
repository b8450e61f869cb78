#!/usr/bin/env python3
"""Command bench of the TDC at one corner (signoff: cell tdc_*; run from the project's root).

Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, sweeps the stop-start phase over
-100..+100 ps (3 ps steps where it reads unsaturated, 10 ps beyond) plus saturated and
falling-window points and one 250 MHz cycle (benches/tdc_meas.py),
writes $SIGNOFF_DIR/tdc_transfer.csv and prints the figures as `name = number`.
Exits non-zero when the simulation fails or a figure could not be measured.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_meas  # noqa: E402


def plan_phases(corner):
    """3 ps steps where the TDC reads unsaturated, 10 ps steps out to +-100 ps. The unsaturated
    range is +-8 steps; the step comes from the corner's swept table (benches/tables/
    tdc_dly_<corner>.csv, 1-fin stage, flops' clock low), with 3 ps to spare, so each corner
    pays for fine points only where its edges are (the run stays under 6 minutes on one core)."""
    tau = 10.8  # the slowest corner's step, if the table is missing
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables",
                        f"tdc_dly_{corner}.csv")
    if os.path.exists(path):
        for line in open(path).read().splitlines()[1:]:
            c, nf, cl, ck, tf, tr = line.split(",")
            if nf == "1" and float(cl) == 0 and ck == "0":
                tau = 0.5 * (float(tf) + float(tr))
    half = 3 * math.ceil((8.5 * tau + 3.0) / 3)
    fine = [float(p) for p in range(-half, half + 1, 3)]
    coarse = [float(p) for p in range(-100, 101, 10) if abs(p) > half]
    return fine + coarse


def main():
    hdr = os.environ["SIGNOFF_HEADER"]
    net = os.environ["SIGNOFF_NETLIST"]
    run = os.environ["SIGNOFF_DIR"]
    try:
        phases = plan_phases(os.environ.get("SIGNOFF_CORNER", ""))
        r = tdc_meas.measure(hdr, net, run, phases=phases)
    except RuntimeError as e:
        # no '=' on stderr: signoff reads any x = y line as a figure
        print("tdc bench: " + str(e).replace("=", " "), file=sys.stderr)
        return 1
    tdc_meas.write_csv(r, os.path.join(run, "tdc_transfer.csv"))
    names = ["tau_ps", "zero_offset_ps", "span_ps", "dnl_max_lsb", "tdc_power_uw", "tdc_window_ok"]
    bad = [n for n in names if not math.isfinite(float(r[n]))]
    for n in names:
        print(f"{n} = {float(r[n]):.4g}")
    # not a figure (no '='): the thermometer bubbles the logic's count absorbs
    print(f"note: {r['bubbles']} sweep reads with a bubble, {r['unresolved']} not yet at a rail "
          "250 ps after the stop edge (ones are counted: the decode is bubble-tolerant)")
    if bad:
        print(f"tdc bench: not measured: {bad}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
