#!/usr/bin/env python3
"""LDO bench (signoff command bench, one corner a run): the DCO's supply regulator spice/ldo.sp.

Runs the plain deck benches/ldo.sp (its modes: 1 the DCO on an ideal vreg, 2 the regulator on an
equivalent load, 3 the DCO on the regulator) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one
ngspice run a step below, each in its own folder $SIGNOFF_DIR/ldo_runs/NAME (ldo_run.inc, the log,
and the few waveforms the script reads back, as wrdata text).

1. DCO on an ideal vreg (mode 1; en and the bits from vdd-level sources through the DCO's drivers,
   design review M1). Trap at a fixed step of 1/50 of the period, frequency from the mean period of
   MEAS_CYCLES rising crossings of ph0 at vreg/2 after SETTLE_CYCLES, vreg's current over the same
   cycles. Points: (0,0) and (63,63) at the corner's vdd (the heaviest and lightest loads); the band
   whose fine 32 lies nearest 5 GHz (1/f taken linear in the code, then measured); at that band and
   fine 0, 32, 63: vreg = vref and vref + DV at vdd 0.665, and vref at vdd 0.735. Hence f, df/dvreg,
   df/dvdd (vreg held), and the load's current and incremental conductance at each fine code; its
   capacitance on vreg as its switched capacitance I / (f vref) at fine 32.
2. The regulator on the equivalent load (mode 2): Iload (the DCO's current at vref) + Gload (its
   incremental conductance, noiseless) + Cload, at the three fine codes, the heavy load (1.3 x the
   current at (0,0): the ring may grow 1.3x) and the light load (the current at (63,63)):
   - dc sweep of vdd 0.60..0.76 V: vreg at the corner's vdd, 0.665 and 0.735; dropout at the heavy
     load: vdd - vreg where vreg has fallen 0.5 % under its value at vdd = 0.735 V;
   - vdd steps 0.665 -> 0.735 V at 20 ns and back at 170 ns (100 ps edges), 320 ns, at each fine code;
   - a load step of +10 % (100 ps edge) at the light and heavy loads: ringing;
   - .noise at vreg (the fine-32 load, corner vdd), vref's own noise included as Rvn's (100 nV/rtHz
     white assumed for the chip's reference), and again with Rvn at 1 mohm (the regulator alone);
     the op-based runs start from .nodeset of the dc sweep's node voltages (an op from nothing
     failed at some loads);
   - power-up: vdd 0 -> vdd over 100 ns from 10 ns, vref present throughout, the load as a plain
     conductance (fine 32's current at vref), 4 us: the settle time to within 0.2 mV of the end;
   - the uic start of whole-loop decks (the .ic lines in spice/ldo.sp's header), fine-32 load, 60 ns.
3. The DCO's frequency error for a vdd step (plan: <= 0.5 % at DC, <= 0.05 % within 100 ns):
     err(t) = (df/dvreg * (vreg(t) - vreg_0) + df/dvdd * (vdd(t) - vdd_0)) / f
   with vreg(t) from 2's step runs and the measured slopes of 1, per fine code; err averaged over the
   4 ns before t (one reference period, the loop's phase detector's view); worst |err| over the 100 ns
   after each step. DC: the same with 2's dc sweep values at 0.665 and 0.735 V.
4. The check (mode 3): the DCO at (band, 32) on the regulator, vdd 0.665 -> 0.735 V at 5 ns, 11 ns,
   the frequency over [3, 5] ns and over [7, 11] ns, minus the same in a run without the step (the
   difference removes the ring's and the regulator's start-up drift), against the combination of
   1's slopes with the runs' own vreg in those windows (direct_df_pct, pred_df_pct); and the runs'
   vreg shift against 2's equivalent-load run at the same times (direct_dvreg_mv, equiv_dvreg_mv).
Figures on stdout, "name = value"; progress on stderr without '='. Any ngspice error, aborted run or
failed measure exits non-zero: no figure is printed that was not measured.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_meas as dm  # noqa: E402  (header_value, text_of, write_spiceinit)
from ngrun import run_deck  # noqa: E402  (one batch ngspice run, its log)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "ldo.sp")
DCO_LEVEL = os.path.join(ROOT, "spice", "dco.sp")
VLO, VHI = 0.665, 0.735          # vdd's range (the step's two levels)
DV = 3e-3                        # vreg offset for df/dvreg and the load's conductance
HEAVY = 1.3                      # the ring's possible growth (the lead's resize)
FINES = (0, 32, 63)
F_TARGET = 5.0e9
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 3
MEAS_CYCLES = 4
FINE_UNITS = 1.8                 # fine range in coarse units (docs/dco.md), for the band estimate
T_UP, T_DN, T_END = 20e-9, 170e-9, 320e-9
T_CHK, T_CHK_END = 5e-9, 11e-9   # the check's step and end
WINDOW = 4e-9                    # averaging window of the frequency error: one reference period
SPAN = 100e-9                    # the window after each step the step error looks at
VREF_NOISE = 100e-9              # V/rtHz, the chip reference's own noise (assumption)
KB = 1.380649e-23
TIMEOUT = 900
NODES = ("vreg", "xldo.vf", "xldo.npor", "xldo.nx", "xldo.nb", "xldo.nt", "xldo.nm", "xldo.o1", "xldo.g")


class LdoError(RuntimeError):
    pass


def say(msg):
    sys.stderr.write("ldo bench: %s\n" % msg.replace("=", " "))
    sys.stderr.flush()


_ERR = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|\berror\b|fatal|doanalyses|"
                  r"no such vector|singular matrix|can't find|unknown model|undefined")


class Bench:
    def __init__(self, wd, header, netlist):
        self.base = os.path.join(wd, "ldo_runs")
        os.makedirs(self.base, exist_ok=True)
        self.header = os.path.abspath(header) if os.path.isfile(header) else self._write("header.inc", header)
        self.netlist = os.path.abspath(netlist) if os.path.isfile(netlist) else self._write("cells.inc", netlist)
        self.vdd = dm.header_value(header, "vdd")
        self.vref = dm.header_value(header, "vref")
        self.temp = dm.header_value(header, "temp")
        self.rvn = VREF_NOISE ** 2 / (4 * KB * (self.temp + 273.15))

    def _write(self, name, text):
        path = os.path.join(self.base, name)
        with open(path, "w") as f:
            f.write(dm.text_of(text) + "\n")
        return path

    def run(self, name, mode, params, control, ics=(), opts="method=trap", meas_ok=False):
        """One ngspice run of benches/ldo.sp in ldo_runs/NAME; returns ({name: value} of its
        'res NAME VALUE' lines, the folder). Raises on any error line, abort or failed measure."""
        d = os.path.join(self.base, name)
        os.makedirs(d, exist_ok=True)
        dm.write_spiceinit(d)
        p = {"mode": mode, "mm": 0, "vdd0": self.vdd, "vdd1": self.vdd, "tup": 1.0, "tdn": 2.0,
             "tedge": 100e-12, "vregv": self.vref, "iload": 0.0, "gload": 0.0, "vgref": self.vref,
             "cload": 0.0, "dil": 0.0, "tload": 1.0, "rvn": self.rvn, "tramp": 40e-12}
        p.update(params)
        lines = ["* ldo_run.inc of benches/ldo.sp, written by benches/ldo.py: run %s" % name,
                 '.include "%s"' % self.header, '.include "%s"' % self.netlist]
        # the DCO level in every mode: ngspice expands subcircuits before it drops a false .if block
        lines.append('.include "%s"' % DCO_LEVEL)
        lines.append(".param " + " ".join("%s=%.9g" % kv for kv in p.items()))
        lines += list(ics)
        lines.append(".options %s" % opts)
        lines.append(".control\nset noaskquit\n" + control.strip() + "\n.endc")
        with open(os.path.join(d, "ldo_run.inc"), "w") as f:
            f.write("\n".join(lines) + "\n")
        rc, _ = run_deck(d, DECK, "ngspice", timeout=TIMEOUT)   # the run's output: ngspice.log
        if rc == 124:
            raise LdoError("ngspice timed out in run %s" % name)
        with open(os.path.join(d, "ngspice.log")) as f:
            log = f.read()
        for line in log.splitlines():
            if line.lstrip().lower().startswith("warning"):
                continue
            if meas_ok and (re.match(r"(?i)\s*error: measure", line) or
                            (line.strip().startswith("meas") and line.strip().endswith("failed!"))):
                continue   # a DCO point's failed measure: its value stays -1 and the point runs again
            if _ERR.search(line) or (line.strip().startswith("meas") and "failed" in line):
                raise LdoError("run %s: %s" % (name, line.strip()))
        if rc != 0:
            raise LdoError("run %s: ngspice exit %d" % (name, rc))
        res = {}
        for m in re.finditer(r"(?m)^res\s+(\S+)\s+(\S+)\s*$", log):
            try:
                res[m.group(1)] = float(m.group(2))
            except ValueError:
                raise LdoError("run %s: %s reads %s" % (name, m.group(1), m.group(2)))
        return res, d


# ------------------------------------------------------------------------------------------------
# 1. the DCO on an ideal vreg

def _vec(name, vals, fmt):
    vals = list(vals) + ([vals[-1]] if len(vals) == 1 else [])   # a one-entry compose is a scalar
    return "compose %s values %s" % (name, " ".join(fmt % v for v in vals))


def dco_control(pts):
    """pts: (coarse, fine, vreg, step, t0, tstop). Prints 'res tper_K', 'res iavg_K', 'res tend_K'."""
    c = [_vec("pc", [p[0] for p in pts], "%d"), _vec("pf", [p[1] for p in pts], "%d"),
         _vec("pv", [p[2] for p in pts], "%.6g"), _vec("pst", [p[3] for p in pts], "%.5e"),
         _vec("pt0", [p[4] for p in pts], "%.5e"), _vec("pte", [p[5] for p in pts], "%.5e"),
         "let npt = %d" % len(pts), "let ncyc1 = %d" % (MEAS_CYCLES + 1), """
let k = 0
while k < npt
  let cc = pc[k]
  let fc = pf[k]
  let vr = pv[k]
  let st = pst[k]
  let tz = pt0[k]
  let te = pte[k]
  foreach b 0 1 2 3 4 5
    let bv = floor(cc/2^$b) - 2*floor(cc/2^($b+1))
    alter ec$b gain = $&bv
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
    let bv = $i lt fc
    alter ef$i gain = $&bv
  end
  alter vreg dc = $&vr
  tran $&st $&te 0 $&st uic
  let tend = time[length(time)-1]
  let vh = vr/2
  let ta = -1
  let tb = -1
  let iavg = 1
  meas tran ta when v(ph0)=$&vh rise=1 td=$&tz
  meas tran tb when v(ph0)=$&vh rise=$&ncyc1 td=$&tz
  let tper = -1
  if ta > 0
    if tb > ta
      let tper = (tb - ta)/%d
      meas tran iavg avg i(vreg) from=$&ta to=$&tb
    end
  end
  echo res tper_$&k $&tper
  echo res iavg_$&k $&iavg
  echo res tend_$&k $&tend
  destroy all
  let k = k + 1
end""" % MEAS_CYCLES]
    return "\n".join(c)


def dco_points(b, name, vdd, pts, tguess):
    """pts: (coarse, fine, vreg); tguess: {index: expected period}. Returns [(f, i_load)] in order.
    Fixed step per point: 1/50 of its expected period; a point measured with fewer than 45 steps a
    cycle runs again at its own period, one with too few cycles runs again 1.8x longer at the same
    step, and a run that ngspice aborts (BSIM-CMG's Newton now and then fails at a step size on
    this circuit, docs/dco.md) runs again at 1/80 and then 1/120 of the period. At most 5 runs."""
    est = dict(tguess)
    step = {k: est[k] / STEPS_PER_CYCLE for k in est}
    spc = STEPS_PER_CYCLE
    for attempt in range(5):
        run = []
        for k, (c, fi, vr) in enumerate(pts):
            t = est[k]
            run.append((c, fi, vr, step[k], SETTLE_CYCLES * t, (SETTLE_CYCLES + MEAS_CYCLES + 1.5) * t))
        ic = [".ic v(ph0)={vregv} v(xdco.ph1)=0 v(xdco.ph2)={vregv}"]
        # en's rise: 10 steps of the coarsest point (an edge within one step aborts ngspice)
        tramp = 10 * max(r[3] for r in run)
        try:
            res, _ = b.run("%s_%d" % (name, attempt), 1, {"vdd0": vdd, "vdd1": vdd, "tramp": tramp},
                           dco_control(run), ics=ic, opts="method=trap rshunt=1e12", meas_ok=True)
        except LdoError as e:
            if not re.search(r"(?i)timestep too small|aborted", str(e)) or spc >= 120:
                raise
            say("%s: aborted at 1/%d of the period, again finer" % (name, spc))
            spc = 80 if spc < 80 else 120
            step = {k: est[k] / spc for k in est}
            continue
        again = False
        out = []
        for k, r in enumerate(run):
            tper, iavg, tend = res["tper_%d" % k], res["iavg_%d" % k], res["tend_%d" % k]
            if tend < r[5] * 0.999:
                raise LdoError("%s: point %s stopped at %.3g s of %.3g" % (name, pts[k], tend, r[5]))
            if tper <= 0:
                est[k] = est[k] * 1.8
                again = True
            elif r[3] > tper / 45.0:
                est[k] = tper
                step[k] = tper / spc
                again = True
            out.append((1.0 / tper if tper > 0 else None, -iavg))
        if not again:
            return out
    raise LdoError("%s: no settled measurement after 5 runs" % name)


# ------------------------------------------------------------------------------------------------
# 2. the regulator on the equivalent load

def load_alter(ld):
    return ("alter iload dc = %.6e\nalter gload gain = %.6e\nalter cload capacitance = %.6e"
            % (ld["i"], ld["g"], ld["c"]))


def read_wr(path):
    """wrdata text: columns (x y) pairs; returns the x column and each y column."""
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(v) for v in parts])
            except ValueError:
                continue
    if not rows:
        raise LdoError("no data in %s" % path)
    x = [r[0] for r in rows]
    ys = [[r[j] for r in rows] for j in range(1, len(rows[0]), 2)]
    return x, ys


def trailing_avg(t, y, w):
    """Average of y over [t - w, t] on a uniform grid (t[0] + w onwards)."""
    dt = t[1] - t[0]
    n = max(1, int(round(w / dt)))
    out_t, out_y = [], []
    s = sum(y[:n])
    for i in range(n, len(y)):
        s += y[i] - y[i - n]
        out_t.append(t[i])
        out_y.append(s / n)
    return out_t, out_y


def ring_of(t, v, tload):
    """Ringing of a load step: the excursion from the final value with the largest size after the
    step (the old level, or a dip under the final value), then the largest excursion on the other
    side of the final value after it, as a share of the first (0 for a first-order response)."""
    fin = [vv for tt, vv in zip(t, v) if tt > t[-1] - 5e-9]
    vf = sum(fin) / len(fin)
    after = [vv - vf for tt, vv in zip(t, v) if tt >= tload]
    i1 = max(range(len(after)), key=lambda i: abs(after[i]))
    d1 = after[i1]
    over = max(0.0, max((e if d1 < 0 else -e) for e in after[i1:]))
    return 100.0 * over / abs(d1), d1


def main():
    wd = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    b = Bench(wd, header, netlist)
    vdd, vref = b.vdd, b.vref
    say("corner vdd %.3f V, vref %.3f V, %g C" % (vdd, vref, b.temp))

    # 1. the DCO: the heaviest and lightest loads, then the band nearest 5 GHz at fine 32
    (f00, i00), = dco_points(b, "dco_fast", vdd, [(0, 0, vref)], {0: 1 / 8e9})
    # the slowest code: about 5.3x the period of the fastest (tt 5.9, ff 4.8)
    (f63, i63), = dco_points(b, "dco_slow", vdd, [(63, 63, vref)], {0: 5.3 / f00})
    slope = (1 / f63 - 1 / f00) / (63 + FINE_UNITS)

    def band_for(t32, c_at, t_at):
        return min(63, max(0, int(round(c_at + (1 / F_TARGET - t_at) / slope))))

    c5 = band_for(None, -FINE_UNITS * 32 / 63, 1 / f00)
    found = {}
    for _ in range(3):
        if c5 in found:
            break
        (fc, ic), = dco_points(b, "dco_band%d" % c5, vdd, [(c5, 32, vref)],
                               {0: 1 / f00 + slope * (c5 + FINE_UNITS * 32 / 63)})
        found[c5] = fc
        c5 = band_for(None, c5, 1 / fc)
    c5 = min(found, key=lambda c: abs(found[c] - F_TARGET))
    say("band nearest 5 GHz at fine 32: %d (%.3f GHz); (0,0) %.3f GHz %.1f uA; (63,63) %.3f GHz %.1f uA"
        % (c5, found[c5] / 1e9, f00 / 1e9, i00 * 1e6, f63 / 1e9, i63 * 1e6))
    tg = {}
    pts_lo = []
    for fi in FINES:
        t = 1 / found[c5] * (1 + 0.0022 * (fi - 32))
        for vr in (vref, vref + DV):
            tg[len(pts_lo)] = t
            pts_lo.append((c5, fi, vr))
    m_lo = dco_points(b, "dco_fit_lo", VLO, pts_lo, tg)
    pts_hi = [(c5, fi, vref) for fi in FINES]
    m_hi = dco_points(b, "dco_fit_hi", VHI, pts_hi, {k: tg[2 * k] for k in range(3)})
    # the DCO's capacitance on vreg: its switched capacitance, charge per cycle over vreg (an
    # upper estimate of what the running ring adds to the 300 pF; an .ac of the stopped DCO did
    # not reach an operating point: docs/ldo.md, failure 3)
    cdco = m_lo[2][1] / (m_lo[2][0] * vref)
    dco = {}
    for n, fi in enumerate(FINES):
        (f0, i0), (f1, i1) = m_lo[2 * n], m_lo[2 * n + 1]
        fh = m_hi[n][0]
        dco[fi] = {"f": f0, "i": i0, "g": (i1 - i0) / DV, "dfdv": (f1 - f0) / DV,
                   "dfdvdd": (fh - f0) / (VHI - VLO), "c": cdco}
        say("fine %d: %.4f GHz, %.1f uA, g %.1f uS, df/dvreg %.2f GHz/V, df/dvdd %.1f MHz/V"
            % (fi, f0 / 1e9, i0 * 1e6, dco[fi]["g"] * 1e6, dco[fi]["dfdv"] / 1e9, dco[fi]["dfdvdd"] / 1e6))
    g_rel = dco[32]["g"] / dco[32]["i"]
    loads = {"f%d" % fi: {"i": dco[fi]["i"], "g": dco[fi]["g"], "c": cdco} for fi in FINES}
    loads["heavy"] = {"i": HEAVY * i00, "g": HEAVY * i00 * g_rel, "c": cdco}
    loads["light"] = {"i": i63, "g": i63 * g_rel, "c": cdco}

    # 2a. dc sweeps of vdd at every load
    names = ["f0", "f32", "f63", "heavy", "light"]
    ctl = []
    for n in names:
        ctl.append(load_alter(loads[n]))
        ctl.append("""dc vdd 0.6 0.76 0.001
meas dc v_lo find v(vreg) at=%.6g
meas dc v_hi find v(vreg) at=%.6g
meas dc v_c find v(vreg) at=%.6g
meas dc i_c find i(vdd) at=%.6g
let thr = 0.995*v_hi
meas dc vdo when v(vreg)=$&thr cross=1
let dro = vdo - thr
echo res %s_vlo $&v_lo
echo res %s_vhi $&v_hi
echo res %s_vc $&v_c
echo res %s_ic $&i_c
echo res %s_dropout $&dro""" % (VLO, VHI, vdd, vdd, n, n, n, n, n))
        if n == "f32":   # the nodes at the corner's vdd: .nodeset of the op-based runs below
            for k, node in enumerate(NODES):
                ctl.append("meas dc nd%d find v(%s) at=%.6g\necho res node%d $&nd%d" % (k, node, vdd, k, k))
        ctl.append("destroy all")
    dcr, _ = b.run("reg_dc", 2, {}, "\n".join(ctl))
    # an op from nothing fails at some loads (gmin and source stepping both): start it near the answer
    nodeset = [".nodeset " + " ".join("v(%s)=%.6g" % (node, dcr["node%d" % k]) for k, node in enumerate(NODES))]

    # 2b. vdd steps at each fine code's load
    ctl = []
    for fi in FINES:
        ctl.append(load_alter(loads["f%d" % fi]))
        ctl.append("tran 50p %.5e 0 10p\nlinearize v(vreg)\nwrdata step_f%d.txt v(vreg)\ndestroy all"
                   % (T_END, fi))
    _, dstep = b.run("reg_step", 2, {"vdd0": VLO, "vdd1": VHI, "tup": T_UP, "tdn": T_DN},
                     "\n".join(ctl), ics=nodeset)

    # 2c. load steps at the light and heavy loads
    rings = {}
    for n in ("light", "heavy"):
        ld = loads[n]
        _, dr = b.run("reg_ring_%s" % n, 2, {"iload": ld["i"], "gload": ld["g"], "cload": ld["c"],
                                             "dil": 0.1 * ld["i"], "tload": 5e-9},
                      "tran 10p 80n 0 5p\nlinearize v(vreg)\nwrdata ring.txt v(vreg)", ics=nodeset)
        t, (v,) = read_wr(os.path.join(dr, "ring.txt"))
        rings[n] = ring_of(t, v, 5e-9)

    # 2d. noise at vreg, fine-32 load, with and without vref's own noise
    ld = loads["f32"]
    ctl = """noise v(vreg) vrefs dec 20 1e5 1e8
setplot noise1
let nv = onoise_spectrum*1e9
let nmax = maximum(nv)
let n100k = nv[0]
echo res nmax $&nmax
echo res n100k $&n100k
let n1m = nv[20]
let n10m = nv[40]
echo res n1m $&n1m
echo res n10m $&n10m
wrdata noise_total.txt nv
setplot const
alter rvn resistance = 1e-3
noise v(vreg) vrefs dec 20 1e5 1e8
setplot noise3
let nv2 = onoise_spectrum*1e9
let nmax2 = maximum(nv2)
echo res nmax_reg $&nmax2
"""
    nres, _ = b.run("reg_noise", 2, {"iload": ld["i"], "gload": ld["g"], "cload": ld["c"]}, ctl,
                    ics=nodeset, opts="")

    # 2e. power-up and 2f. the uic start
    pu_res, dpu = b.run("reg_powerup", 2, {"vdd0": 0.0, "vdd1": vdd, "tup": 10e-9, "tedge": 100e-9,
                                      "tdn": 1.0, "iload": 0.0, "gload": ld["i"] / vref,
                                      "vgref": 0.0, "cload": ld["c"]},
                   """tran 1n 4u 0 1n
let vsw = v(vdd) - v(xldo.npor)
meas tran topen when vsw=0.35 fall=1
echo res topen $&topen
linearize v(vreg)
wrdata powerup.txt v(vreg)""")
    t, (v,) = read_wr(os.path.join(dpu, "powerup.txt"))
    vend = v[-1]
    t_out = max(tt for tt, vv in zip(t, v) if abs(vv - vend) > 0.2e-3)
    settle_pu = t_out - 10e-9
    _, duic = b.run("reg_uic", 2, {"iload": ld["i"], "gload": ld["g"], "cload": ld["c"]},
                    "tran 5p 60n 0 5p uic\nlinearize v(vreg)\nwrdata uic.txt v(vreg)",
                    ics=[".ic v(vreg)={vref} v(xldo.vf)={vref} v(xldo.npor)={vdd}"])
    t, (v,) = read_wr(os.path.join(duic, "uic.txt"))
    tail = [vv for tt, vv in zip(t, v) if tt > 50e-9]
    vfin = sum(tail) / len(tail)
    uic_dev = max(abs(vv - vfin) for tt, vv in zip(t, v) if tt >= 2e-9)
    uic_settle = max([0.0] + [tt for tt, vv in zip(t, v) if abs(vv - vfin) > 0.2e-3])

    # 3. the frequency error for the vdd steps
    dc_errs, step_errs = {}, {}
    for fi in FINES:
        d = dco[fi]
        n = "f%d" % fi
        dc_errs[fi] = 100 * (d["dfdv"] * (dcr[n + "_vhi"] - dcr[n + "_vlo"]) + d["dfdvdd"] * (VHI - VLO)) / d["f"]
        t, (v,) = read_wr(os.path.join(dstep, "step_f%d.txt" % fi))
        worst = 0.0
        for t0, vd0, vd1 in ((T_UP, VLO, VHI), (T_DN, VHI, VLO)):
            base = [vv for tt, vv in zip(t, v) if t0 - 5e-9 <= tt < t0]
            v0 = sum(base) / len(base)
            tt_ = [tt for tt in t if t0 - WINDOW <= tt <= t0 + SPAN]
            vv_ = [vv for tt, vv in zip(t, v) if t0 - WINDOW <= tt <= t0 + SPAN]
            err = []
            for tt, vv in zip(tt_, vv_):
                x = min(1.0, max(0.0, (tt - t0) / 100e-12))
                dvdd = (vd1 - vd0) * x
                err.append(100 * (d["dfdv"] * (vv - v0) + d["dfdvdd"] * dvdd) / d["f"])
            _, ea = trailing_avg(tt_, err, WINDOW)
            worst = max(worst, max(abs(e) for e in ea))
        step_errs[fi] = worst

    # 4. the check: the DCO on the regulator across a vdd step, against the same run without it
    #    (the difference removes the ring's and the regulator's own start-up drift)
    fd = dco[32]
    tper = 1 / fd["f"]
    st = tper / STEPS_PER_CYCLE
    bits = "\n".join("alter ec%d gain = %d" % (i, (c5 >> i) & 1) for i in range(6))
    bits += "\n" + "\n".join("alter ef%d gain = %d" % (i, 1 if i < 32 else 0) for i in range(63))
    v0ic = dcr["f32_vlo"]
    chk = {}
    for tag, v1 in (("step", VHI), ("flat", VLO)):
        _, dchk = b.run("dco_on_ldo_%s" % tag, 3, {"vdd0": VLO, "vdd1": v1, "tup": T_CHK, "tdn": 1.0,
                                                   "vregv": v0ic},
                        bits + "\ntran %.5e %.5e 0 %.5e uic\nwrdata check.txt v(ph0) v(vreg)"
                        % (st, T_CHK_END, st),
                        ics=[".ic v(ph0)={vregv} v(xdco.ph1)=0 v(xdco.ph2)={vregv}",
                             ".ic v(vreg)={vregv} v(xldo.vf)={vref} v(xldo.npor)={vdd0}"],
                        opts="method=trap rshunt=1e12")
        t, (ph, vr) = read_wr(os.path.join(dchk, "check.txt"))
        if t[-1] < T_CHK_END * 0.999:
            raise LdoError("check run %s stopped at %.3g s" % (tag, t[-1]))
        vh = vref / 2
        rises = []
        for i in range(1, len(t)):
            if ph[i - 1] < vh <= ph[i]:
                rises.append(t[i - 1] + (vh - ph[i - 1]) * (t[i] - t[i - 1]) / (ph[i] - ph[i - 1]))

        def freq(a, z):
            r = [x for x in rises if a <= x <= z]
            if len(r) < 4:
                raise LdoError("check run %s: %d edges in [%g, %g]" % (tag, len(r), a, z))
            return (len(r) - 1) / (r[-1] - r[0]), r[0], r[-1]

        def vavg(a, z):
            ii = [i for i in range(len(t) - 1) if a <= t[i] < z]
            return (sum((t[i + 1] - t[i]) * 0.5 * (vr[i] + vr[i + 1]) for i in ii)
                    / sum(t[i + 1] - t[i] for i in ii))

        fa, a0, a1 = freq(T_CHK - 2e-9, T_CHK)
        fb, b0, b1 = freq(T_CHK_END - 4e-9, T_CHK_END)
        chk[tag] = {"df": (fb - fa) / fa, "dv": vavg(b0, b1) - vavg(a0, a1), "win": (a0, a1, b0, b1)}
    direct = 100 * (chk["step"]["df"] - chk["flat"]["df"])
    dv_direct = chk["step"]["dv"] - chk["flat"]["dv"]
    pred = 100 * (fd["dfdv"] * dv_direct + fd["dfdvdd"] * (VHI - VLO)) / fd["f"]
    ts, (vs,) = read_wr(os.path.join(dstep, "step_f32.txt"))

    def vwin(a, z):
        w = [vv for tt, vv in zip(ts, vs) if a <= tt <= z]
        return sum(w) / len(w)

    a0, a1, b0, b1 = chk["step"]["win"]
    eq_dv = vwin(T_UP + b0 - T_CHK, T_UP + b1 - T_CHK) - vwin(T_UP + a0 - T_CHK, T_UP + a1 - T_CHK)

    # figures
    hv = dcr["heavy_vc"]
    errs = [100 * (dcr["%s_%s" % (n, k)] - vref) / vref for n in names for k in ("vlo", "vhi", "vc")]
    i_load_c = loads["f32"]["i"] + loads["f32"]["g"] * (dcr["f32_vc"] - vref)
    iq = -dcr["f32_ic"] - i_load_c
    figs = [
        ("vreg_mv", 1e3 * hv),
        ("vreg_err_pct", max(errs, key=abs)),
        ("vreg_err_heavy_pct", 100 * (hv - vref) / vref),
        ("vreg_f32_mv", 1e3 * dcr["f32_vc"]),
        ("dropout_mv", 1e3 * dcr["heavy_dropout"]),
        ("dropout_f32_mv", 1e3 * dcr["f32_dropout"]),
        ("dc_err_pct", max(dc_errs.values(), key=abs)),
        ("step_err_pct", max(step_errs.values())),
        ("ring_light_pct", rings["light"][0]),
        ("ring_heavy_pct", rings["heavy"][0]),
        ("noise_nv_max", nres["nmax"]),
        ("noise_nv_100k", nres["n100k"]),
        ("noise_nv_1m", nres["n1m"]),
        ("noise_nv_10m", nres["n10m"]),
        ("noise_reg_nv_max", nres["nmax_reg"]),
        ("iq_ua", 1e6 * iq),
        ("power_uw", 1e6 * iq * vdd),
        ("pass_loss_uw", 1e6 * i_load_c * (vdd - dcr["f32_vc"])),
        ("settle_ns", 1e9 * settle_pu),
        ("precharge_open_us", 1e6 * (pu_res["topen"] - 10e-9)),
        ("uic_dev_mv", 1e3 * uic_dev),
        ("uic_settle_ns", 1e9 * uic_settle),
        ("band", c5),
        ("f_band_ghz", fd["f"] / 1e9),
        ("i_heavy_ua", 1e6 * loads["heavy"]["i"]),
        ("i_light_ua", 1e6 * loads["light"]["i"]),
        ("i_f32_ua", 1e6 * loads["f32"]["i"]),
        ("c_dco_ff", 1e15 * cdco),
        ("direct_df_pct", direct),
        ("pred_df_pct", pred),
        ("direct_dvreg_mv", 1e3 * dv_direct),
        ("equiv_dvreg_mv", 1e3 * eq_dv),
    ]
    for fi in FINES:
        figs.append(("dfdvreg_f%d_ghz_v" % fi, dco[fi]["dfdv"] / 1e9))
        figs.append(("dfdvdd_f%d_mhz_v" % fi, dco[fi]["dfdvdd"] / 1e6))
        figs.append(("dc_err_f%d_pct" % fi, dc_errs[fi]))
        figs.append(("step_err_f%d_pct" % fi, step_errs[fi]))
    for name, v in figs:
        print("%s = %.6g" % (name, v))
    sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any failed run or measure fails the bench
        sys.stderr.write("ldo bench failed: %s\n" % str(e).replace("=", " "))
        sys.exit(1)
