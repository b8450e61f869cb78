#!/usr/bin/env python3
"""Sweeps the DCO's sizing tables in ngspice (ASAP7, BSIM-CMG) at tt, ss and ff.

  dco_stage.csv : corner, flavour, nf, cl_ff, period_ps, i_ua
      Three-stage ring of the candidate stage (a NAND: pmos of nf/2 fins, in-nmos of nf fins
      over an enable foot of 2*nf fins) with an ideal load cl per node: period against fins
      and load. (A stacked pull-up, tried first, made ngspice abort: docs/dco.md.)
  dco_loads.csv : corner, item, state, ceq_af
      Equivalent ring-node capacitance (aF per device) of the candidate loads, from the
      period shift they cause in a reference ring (lvt, nf 6, 6 fF a node), calibrated by an
      ideal 100 aF a node: pmos and nmos varactor fine cells (rvt/lvt/slvt, 1 fin, s/d at 0 (off) or vdd (on)),
      coarse units (1 fF and 2 fF (_c2), nmos switch rvt/lvt/slvt 1 fin and slvt 2 fins, on and off), and
      the dummy load (RVT 2/2 inverter plus a 2/2 buffer input).
Run from the project root:  python3 benches/tables/dco_sweep.py [outdir] [--wires=N]
(outdir defaults to benches/tables; the run folder is build/dco/tables;
--loads-only sweeps dco_loads.csv alone). The corners (process, vdd, temp, cscale) and the wire
load on every local net come from the locked limits (signoff/lomvar.limits.toml): cwire is its
corner expression at --wires (default: the limits' own `wires`), as the corner headers give it.
"""
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import dco_meas as dm  # noqa: E402

PDK = dm.PDK
LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff",
                      "lomvar.limits.toml")


def _corners(argv):
    """process, vdd, temp, cscale and cwire of each corner, as the locked limits give them."""
    with open(LIMITS, "rb") as fh:
        lim = tomllib.load(fh)
    wires = lim["vars"]["wires"]
    for a in argv:
        if a.startswith("--wires="):
            wires = a.split("=", 1)[1]
    out, cwire = {}, None
    for c in lim["corner"]:
        prm = c["params"]
        expr = str(prm["cwire"]).replace("$wires", str(wires))
        if not re.fullmatch(r"[0-9.eE+-]+\*[0-9.]+", expr):
            raise SystemExit("dco_sweep: cannot read the limits' cwire expression %r" % prm["cwire"])
        a, b = expr.split("*")
        cw = float(a) * float(b)
        if cwire is not None and cw != cwire:
            raise SystemExit("dco_sweep: the corners' wire loads differ")
        cwire = cw
        out[c["name"]] = (c["process"].upper(), float(c["vdd"]), float(c["temp"]), float(prm["cscale"]))
    return out, cwire


CORNERS, CWIRE = _corners(sys.argv[1:])   # CWIRE: the unscaled wire load of a local net (F)

STAGE = """.subckt st in en out vdd vss
Np1 out in vdd vdd pmos_{fl} l=21n nfin={npf}
Np3 out en vdd vdd pmos_{fl} l=21n nfin=1
Nn1 out in n2 vss nmos_{fl} l=21n nfin={nf}
Nn3 n2 en vss vss nmos_{fl} l=21n nfin={nfe}
C2 n2 vss {{cwire*cscale}}
C3 out vss {{cwire*cscale}}
.ends
"""


def header(corner):
    p, vdd, temp, cs = CORNERS[corner]
    return (".include %s/asap7/models/ngspice/7nm_%s.pm\n.temp %g\n.param vdd=%g\n"
            ".param cscale=%g\n.param cwire=%g\n" % (PDK, p, temp, vdd, cs, CWIRE))


def ring_deck(corner, fl, nf, cl, extra_sub="", per_node="", t_est=100e-12):
    step = t_est / 100.0
    d = ["* sizing ring", header(corner), STAGE.format(fl=fl, nf=nf, npf=nf // 2, nfe=2 * nf), extra_sub,
         "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
         "Ven en 0 pwl(0 0 20p 0 %.4gp {vdd})" % (20 + 10 * step * 1e12),
         "X0 a en b vdd 0 st", "X1 b vdd c vdd 0 st", "X2 c vdd a vdd 0 st"]
    for n in "abc":
        d.append("Cl%s %s 0 %g" % (n, n, cl))
        if per_node:
            d.append(per_node.replace("NODE", n))
    # start from the stopped state without an operating point (uic): BSIM-CMG's op of the
    # stacked stage at ff/-40 C ends in NaN
    d.append(".ic v(a)={vdd} v(b)={vdd} v(c)=0")
    d.append(".options method=trap")
    d.append(dm.control_block("a", step, 16 * t_est, 4 * t_est, 8, CORNERS[corner][1]))
    d.append(".end")
    return "\n".join(d) + "\n"


def run_ring(wd, name, *args, **kw):
    t_est = kw.pop("t_est", 100e-12)
    for _ in range(8):
        path = os.path.join(wd, name + ".sp")
        with open(path, "w") as f:
            f.write(ring_deck(*args, t_est=t_est, **kw))
        try:
            m = dm.run_deck(path, wd)
        except dm.DcoMeasError as e:
            if "measure" in str(e):
                t_est *= 2.0
                continue
            raise
        if m["tper"] < t_est / 1.1 or m["tper"] > 1.6 * t_est:
            t_est = m["tper"]
            continue
        return m
    raise dm.DcoMeasError("ring %s did not settle" % name)


VAR = ".subckt var{fl} g s vdd vss\nNv s g s vdd pmos_{fl} l=21n nfin=1\n.ends\n"
NVAR = ".subckt nvar{fl} g s vdd vss\nNv s g s vss nmos_{fl} l=21n nfin=1\n.ends\n"
UNIT = (".subckt unit{fl}{nf}{tag} a sw vdd vss\nNs a sw x vss nmos_{fl} l=21n nfin={nf}\n"
        "Cu x vss {{{cu}*cscale}}\nCx x vss {{cwire*cscale}}\n.ends\n")
DUMMY = (".subckt dum a vdd vss\nNp1 o1 a vdd vdd pmos_rvt l=21n nfin=2\n"
         "Nn1 o1 a vss vss nmos_rvt l=21n nfin=2\nNp2 o2 a vdd vdd pmos_rvt l=21n nfin=2\n"
         "Nn2 o2 a vss vss nmos_rvt l=21n nfin=2\nC1 o1 vss {cwire*cscale}\n"
         "C2 o2 vss {cwire*cscale}\n.ends\n")


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    out = args[0] if args else os.path.join("benches", "tables")
    wd = os.path.join("build", "dco", "tables")
    dm.write_spiceinit(wd)
    rows = ["corner,flavour,nf,cl_ff,period_ps,i_ua"]
    for corner in (CORNERS if "--loads-only" not in sys.argv else ()):
        for fl in ("rvt", "lvt"):
            t = {"tt": 200e-12, "ss": 280e-12, "ff": 140e-12}[corner] * (0.7 if fl == "lvt" else 1)
            for nf in (4, 6, 8, 10):
                for cl in (2, 5, 10, 20):
                    m = run_ring(wd, "st_%s_%s_%d_%d" % (corner, fl, nf, cl), corner, fl, nf,
                                 cl * 1e-15, t_est=t * (cl + 0.8) / nf)
                    rows.append("%s,%s,%d,%g,%.4f,%.3f" % (corner, fl, nf, cl, m["tper"] * 1e12,
                                                            -m["iavg"] * 1e6))
                    print(rows[-1], flush=True)
    if "--loads-only" not in sys.argv:
        with open(os.path.join(out, "dco_stage.csv"), "w") as f:
            f.write("\n".join(rows) + "\n")

    rows = ["corner,item,state,ceq_af"]
    n_each = 3
    for corner in CORNERS:
        ref = ("lvt", 6, 6e-15)
        base = run_ring(wd, "ld_%s_base" % corner, corner, *ref, t_est=100e-12)["tper"]
        cal = run_ring(wd, "ld_%s_cal" % corner, corner, *ref,
                       per_node="Ccal_NODE NODE 0 100a", t_est=base)["tper"]
        dtdc = (cal - base) / 100.0  # s per aF a node
        items = []
        for fl in ("rvt", "lvt", "slvt"):
            sub = VAR.format(fl=fl)
            for st, net in (("off", "lo"), ("on", "hi")):
                items.append(("fcell_p%s" % fl, st, sub,
                              "\n".join("Xv%d_NODE NODE %s vdd 0 var%s" % (k, net, fl)
                                        for k in range(n_each))))
            sub = NVAR.format(fl=fl)
            for st, net in (("off", "lo"), ("on", "hi")):
                items.append(("fcell_n%s" % fl, st, sub,
                              "\n".join("Xw%d_NODE NODE %s vdd 0 nvar%s" % (k, net, fl)
                                        for k in range(n_each))))
        for fl, nf in (("rvt", 1), ("lvt", 1), ("slvt", 1), ("slvt", 2)):
            for cu, tag in (("1f", ""), ("2f", "_c2")):
                sub = UNIT.format(fl=fl, nf=nf, tag=tag, cu=cu)
                for st, net in (("off", "lo"), ("on", "hi")):
                    items.append(("cunit_%s%d%s" % (fl, nf, tag), st, sub,
                                  "\n".join("Xu%d_NODE NODE %s vdd 0 unit%s%d%s" % (k, net, fl, nf, tag)
                                            for k in range(n_each))))
        items.append(("dummy", "-", DUMMY, "Xd_NODE NODE vdd 0 dum"))
        for item, st, sub, pn in items:
            n = 1 if item == "dummy" else n_each
            t = run_ring(wd, "ld_%s_%s_%s" % (corner, item, st), corner, *ref, extra_sub=sub,
                         per_node=pn, t_est=base)["tper"]
            rows.append("%s,%s,%s,%.2f" % (corner, item, st, (t - base) / dtdc / n))
            print(rows[-1], flush=True)
    with open(os.path.join(out, "dco_loads.csv"), "w") as f:
        f.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
