#!/usr/bin/env python3
"""The loop model's bench (signoff benches `model` and `compare`; plan sections 7 and 8).

At the corner it runs in ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER), it
1. measures what the C++ model uses of each block, each through a plain deck in benches/
   (model_dco.sp, model_tdc.sp, model_div.sp, model_retime.sp; benches/model_meas.py writes their
   parameter files and reads them) run in $SIGNOFF_DIR/<what>/, and writes the corner's data
   folder $SIGNOFF_DIR/data/ (format: the model's README and the brief's "Corner data folder"):
   - dco_nom.csv  `coarse,fine,f_hz`: every coarse code at fine 0 and 63, and the fine curve
     (0, 8, ..., 56, 63) at the bands nearest 2.5, 3.75 and 5.0 GHz, at the corner;
   - dco_ramp.csv (also written as dco_hot.csv or dco_cold.csv), dco_vlo.csv, dco_vhi.csv: the same
     at the temperature a 100 C ramp ends at (from the corner's temperature toward the other end of
     -40..125 C) and at the DCO's supply vreg = vref -+ 1 % with vdd held (the DCO runs from vreg,
     an ideal source at the header's vref in every DCO point; vdd feeds only its drivers' inputs
     and ckd's restoring stage), on fewer points: the coarse codes from 4 below the
     band nearest 5.0 GHz to 4 above the band nearest 2.5 GHz, every 4th, and the three bands
     themselves, each at fine 0 and 63, and the three bands' fine curves at 0, 16, 32, 48, 63
     (the budget: 15 minutes a corner for the measurements and the model on one core). The
     model's reader wants every coarse code at fine 0 and 63, so the other codes' rows are the
     corner's f times the ratio f(drift)/f(corner), linear in the code between measured codes and
     held beyond them; the file's '#' lines say which rows were measured.
     Every point starts the switched-off coarse units' nets at their settled voltage, as in the
     running loop (benches/model_dco.sp), from one settling run at the corner's temperature and
     one at the ramp's end (model_meas.dco_settle; the supply conditions take their temperature's);
     each table's '#' lines give the value and the run. Each point also reads the DCO's mean
     current from vreg (with the output buffer's first stage, on vreg in the loop). One run a
     point, from rest: codes stepped within one run read up to 0.40 % off (model_meas._run_of);
   - ldo.csv, ldo_step.csv, ldo_noise.csv, ldo_start.csv: the regulator (spice/ldo.sp) at the
     corner (ldo.csv's DC points then moved to vreg under the running ring at the load code, one
     14 ns run of benches/model_ldo_run.sp: its vreg_run_offset_v; design review Q9), loaded as the DCO at its band nearest 5 GHz (the fine code of the supply tables'
     curve nearest 5 GHz): I = i0 + gl (vreg - vref), i0 its current at vref and gl its slope
     between vref -+ 1 %, both from the DCO points above (model_meas.ldo_*; decks
     model_ldo_dc.sp, model_ldo_step.sp, model_ldo_start.sp): vreg at vdd 0.665 V, the corner's
     and 0.735 V (.op); vreg's move after a 70 mV vdd step (100 ps edge) up and down, its mean
     over each 4 ns from the step over 1 us; vreg's noise (.noise, 1 kHz-125 MHz) with vref's as the cell states
     it (100 nV/sqrt(Hz) white at its input); the power-up (vdd 0 -> its level in 100 ns, every
     node from 0 V, 12 us) and its settle time to within a race step (0.2 mV) of the DC value;
   - tdc.csv `dt_ps,q`: dt = divided rising edge minus reference rising edge at the TDC's pins,
     q = the 16 outputs as an integer (bit i = q_i), from -2000 to +2000 ps: where the code moves
     in the rising window (dt near 0) and in the falling window (dt near +-2000)
     (model_meas.tdc_plan: 2 ps over the middle +-(4 tau + 2 ps), 4 ps over the rest of the span
     +-(8 tau + 4 ps), one saturated read beyond each end), and every 500 ps elsewhere;
   - delays.csv `name,value`: div_delay_ps (ckd rising to div rising), div_latency_cycles (the ck
     edge that launches the first div edge after hold falls, counting the first ck edge after the
     fall as 1, minus N; at N = 10 and 5 GHz: by design and by benches/div.py the same at every
     N), retime_cycles and retime_delay_ps (ckr rises retime_cycles ck periods after the first ck
     rising edge at or after the reference's falling edge plus
     retime_aperture_ps, and retime_delay_ps after that edge), the same for the reference's rising
     edge and ckr's fall (retime_fall_cycles, retime_fall_delay_ps, retime_fall_aperture_ps),
     tdc_tau_ps (from tdc.csv: the slope of a line through the rising window's 16 code edges, each
     the midpoint between the reads on either side), and the stage delay
     of the lines alone (model_tdcline.sp) at the corner and at the three drift conditions
     (tdc_tau_line_ps, tdc_tau_line_ramp_ps, _vlo_ps, _vhi_ps), so the model can scale the
     transfer by tau(drift) / tau(corner) (design review M3);
   - noise.csv `name,value`: white_fm_dbc_1mhz, flicker_corner_hz, f_meas_hz, from
     benches/ring_noise.py's measure() at 5.0 GHz (at the code nearest 5.0 GHz in dco_nom.csv,
     so it needs no search of its own);
   - corner.csv `name,temp_c,vdd_v,temp_ramp_end_c,vreg_v,vreg_lo_v,vreg_hi_v` (vreg_v = vref,
     the tables' supply; vreg_lo_v, vreg_hi_v the supply tables').
2. runs the C++ model (build/model/lomvar_model --data DIR --out DIR) and passes its
   `name = number` lines through to stdout.
3. with --compare (bench `compare`), in place of 1 and 2: measures only the tables the model's
   step reads (measure_step_tables: the nominal DCO table, the supply tables at the step's two
   bands, the TDC transfer, the divider and retiming delays, the regulator at the DCO's load and
   under the running ring; model option --tables step), asks the model for the calibrated state
   at N = 19 and 20 (--task calstate, state.txt), runs the corner's whole transistor deck on the
   step 19 -> 20 from it
   (benches/loop.py --compare, traj_tr.csv), runs the model on the same step (--task step,
   traj_model.csv) from the same state but for phase_ps, which is the transistors' measured
   start_phase_ps (state_step.txt: both runs start from the same phase; the deck places its
   first divided edge from nominal delays), and prints compare_start_phase_ps (that phase),
   compare_start_phase_cal_ps (calstate's), relock_tr_ns, relock_model_ns, relock_err_pct (|model -
   transistors| / transistors * 100), traj_err_pct (rms of the trajectories' difference from the
   step to the end of the transistor run, over |f(20) - f(19)| = 250 MHz, * 100; both files' t_ns
   are read as time from the RATIO write), compare_wall_s, and the transistor deck's cost:
   compare_tr_deck_wall_s, compare_tr_sim_span_ns, compare_tr_s_per_sim_ns. The deck writes the
   table's rows before `run` on a bench clock and ends a few reference cycles after the lock flag
   (benches/loop.py --compare).
It prints meas_wall_s (the measurements' wall time) and a few of the measured figures (meas_*),
among them the regulator's as the model reads them (meas_ldo_*: load, DC rejection, step peak,
end and settle, noise at 1 MHz and over 0.1-100 MHz, start-up settle) and the logic's wait
before its first band-search race (meas_startup_wait_us, rtl/sequencer.sv's PWRUP_CYCLES) with
the margin over the settle (meas_startup_settle_margin_us).
With --measure-only it stops after 1 (development, while the model does not exist).
Any failed run, missing measurement, missing file or missing executable exits non-zero.
Progress goes to stderr without '=' signs (signoff reads `x = y` lines as figures).
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model_meas as mm  # noqa: E402

MODEL_EXE = os.path.join(ROOT, "build", "model", "lomvar_model")
FINE_CURVE = (0, 8, 16, 24, 32, 40, 48, 56, 63)
DRIFT_CURVE = (0, 16, 32, 48, 63)   # the fine curves at the drift conditions
BAND_TARGETS = (2.5e9, 3.75e9, 5.0e9)
VLO, VHI = 0.665, 0.735           # the chip's supply range (the TDC's line, the regulator's input)
VREG_STEP = 0.01                  # the DCO's supply tables: vreg = vref -+ 1 %
T_MIN, T_MAX = -40.0, 125.0
RAMP_C = 100.0
NOISE_F_HZ = 5.0e9
FREF = 250e6


class BenchFail(RuntimeError):
    pass


def log(msg):
    sys.stderr.write(msg.replace("=", ":") + "\n")
    sys.stderr.flush()


def figure(name, value, fmt="%.6g"):
    print(("%s = " + fmt) % (name, value))
    sys.stdout.flush()


def ramp_end(temp):
    """A 100 C ramp from the corner's temperature toward the farther end of -40..125 C."""
    return temp + RAMP_C if (T_MAX - temp) >= (temp - T_MIN) else temp - RAMP_C


def band_nearest(f, target):
    """Band whose fine range's middle is nearest the target."""
    return min(range(64), key=lambda c: abs(0.5 * (f[(c, 0)] + f[(c, 63)]) - target))


def write_table(path, f, note=None):
    with open(path, "w") as fh:
        if note:
            fh.write("".join("# %s\n" % ln for ln in note))
        fh.write("coarse,fine,f_hz\n")
        for (c, k) in sorted(f):
            fh.write("%d,%d,%.1f\n" % (c, k, f[(c, k)]))


def filled(meas, nom):
    """A drift table on every coarse code at fine 0 and 63, for the model's reader (it wants them
    all): at a code not measured, the corner's f times the ratio f(drift)/f(corner), linear in the
    code between the measured codes and held beyond them. The fine curves stay as measured."""
    out = dict(meas)
    for k in (0, 63):
        cs = sorted(c for (c, kk) in meas if kk == k)
        r = np.array([meas[(c, k)] / nom[(c, k)] for c in cs])
        for c in range(64):
            if (c, k) not in out:
                out[(c, k)] = nom[(c, k)] * float(np.interp(c, cs, r))
    return out


def delay_pairs(div, ret, tau_ps, line):
    """delays.csv's rows: the divider's and the retimer's figures, the TDC's tau from its transfer,
    and the lines' stage delay at the corner ("") and at the drift conditions (ramp, vlo, vhi)."""
    return [("div_delay_ps", div["div_delay_ps"]), ("div_latency_cycles", div["div_latency_cycles"]),
            ("retime_cycles", ret["retime_cycles"]), ("retime_delay_ps", ret["retime_delay_ps"]),
            ("tdc_tau_ps", tau_ps),
            ("retime_aperture_ps", ret["retime_aperture_ps"]),
            ("retime_fall_cycles", ret["retime_fall_cycles"]),
            ("retime_fall_delay_ps", ret["retime_fall_delay_ps"]),
            ("retime_fall_aperture_ps", ret["retime_fall_aperture_ps"]),
            ("tdc_tau_line_ps", line[""]), ("tdc_tau_line_ramp_ps", line["ramp"]),
            ("tdc_tau_line_vlo_ps", line["vlo"]), ("tdc_tau_line_vhi_ps", line["vhi"])]


def write_pairs(path, pairs):
    with open(path, "w") as fh:
        fh.write("name,value\n")
        for k, v in pairs:
            fh.write("%s,%.6g\n" % (k, v))


# ---------------------------------------------------------------------------------------------
# 1. measurements

def drift_conditions(temp, vdd):
    """(tag, temp, vdd) of the TDC line's drift conditions: the ramp's end, vdd 0.665 and 0.735 V."""
    return [("ramp", ramp_end(temp), vdd), ("vlo", temp, VLO), ("vhi", temp, VHI)]


def dco_conditions(temp, vdd, vref):
    """(tag, temp, vdd, vreg) of the DCO's drift conditions: the ramp's end at vreg = vref, and
    vreg = vref -+ 1 % at the corner's temperature with vdd held (the DCO runs from vreg; vdd
    feeds only its drivers' inputs and ckd's restoring stage)."""
    return [("ramp", ramp_end(temp), vdd, vref), ("vlo", temp, vdd, vref * (1 - VREG_STEP)),
            ("vhi", temp, vdd, vref * (1 + VREG_STEP))]


def cond_header(wd, header, tag, t_c, v_c):
    """The corner's header with its .temp and vdd set to the condition's (a file in wd)."""
    os.makedirs(os.path.join(wd, "headers"), exist_ok=True)
    path = os.path.join(wd, "headers", "header_%s.spice" % tag)
    with open(path, "w") as fh:
        fh.write(mm.header_moved(header, temp=t_c, vdd=v_c))
    return path


def settle_note(st, t_c):
    return ("Switched-off coarse units' nets started at %.4f V, their settled voltage at %g C from one "
            "settling run (coarse %d, fine %d, %.0f ns from 0 V: %.4f %.4f %.4f V on ph0 ph1 ph2; "
            "period %.3f ps, %.3f ps from rest; benches/model_meas.py)"
            % (st["vxoff"], t_c, mm.SETTLE_CODE[0], mm.SETTLE_CODE[1], mm.SETTLE_S * 1e9,
               st["vx_ph0"], st["vx_ph1"], st["vx_ph2"], st["tper"] * 1e12, st["tper_rest"] * 1e12))


def measure_dco(wd, data, header, netlist, temp, vdd):
    run = os.path.join(wd, "dco")
    vref = mm.header_value(header, "vref")
    # The switched-off coarse units' nets start every point at their settled voltage (the ring as
    # it runs in the loop; benches/model_dco.sp), from one settling run at the corner's condition
    # and one at the ramp's end. The supply conditions (vreg -+ 1 %) take the value at their
    # temperature: at ss, 125 C, vdd 0.735 V against 0.665 V (the DCO on vdd then) settled the
    # nets 4 mV apart, which the period did not see.
    log("dco: settling run of the off units' nets at the corner")
    settle = {temp: mm.dco_settle(os.path.join(run, "settle"), header, netlist, log=log)}
    # the corner: every coarse code at fine 0, then at fine 63 (each walk's estimate follows it)
    pts = [(c, 0) for c in range(64)] + [(c, 63) for c in range(64)]
    log("dco: the corner, %d points at fine 0 and 63 (vreg %g V)" % (len(pts), vref))
    vx = settle[temp]["vxoff"]
    cur = {"nom": {}}
    f = mm.dco_measure(pts, os.path.join(run, "nom"), header, netlist, vx, currents=cur["nom"])
    bands = {t: band_nearest(f, t) for t in BAND_TARGETS}
    curve = [(c, k) for c in sorted(set(bands.values())) for k in FINE_CURVE if (c, k) not in f]
    log("dco: bands nearest 2.5, 3.75, 5.0 GHz: %d %d %d; %d fine-curve points"
        % (bands[2.5e9], bands[3.75e9], bands[5.0e9], len(curve)))
    f.update(mm.dco_measure(curve, os.path.join(run, "nom"), header, netlist, vx, base=f, currents=cur["nom"]))
    write_table(os.path.join(data, "dco_nom.csv"), f,
                ["vdd %g V, vreg %g V (the header's vref, an ideal source)." % (vdd, vref), settle_note(settle[temp], temp)])

    # drift conditions: fewer points (the docstring)
    c5, c25 = bands[5.0e9], bands[2.5e9]
    lo, hi = max(0, min(c5, c25) - 4), min(63, max(c5, c25) + 4)
    codes = sorted(set(range(lo, hi + 1, 4)) | set(bands.values()))
    dpts = ([(c, 0) for c in codes] + [(c, 63) for c in codes]
            + [(c, k) for c in sorted(set(bands.values())) for k in DRIFT_CURVE if k not in (0, 63)])
    t_end = ramp_end(temp)
    tables, vregs = {}, {}
    n_dco = len(f)
    n_settle = 1
    for tag, t_c, v_c, vr in dco_conditions(temp, vdd, vref):
        vregs[tag] = vr
        hdr = cond_header(wd, header, tag, t_c, v_c) if t_c != temp else header
        if t_c not in settle:
            log("dco: settling run of the off units' nets at %g C" % t_c)
            settle[t_c] = mm.dco_settle(os.path.join(run, "settle_%s" % tag), hdr, netlist, log=log)
            n_settle += 1
        log("dco: %s (%g C, vdd %g V, vreg %.4f V), %d points" % (tag, t_c, v_c, vr, len(dpts)))
        cur[tag] = {}
        m = mm.dco_measure(dpts, os.path.join(run, tag), hdr, netlist, settle[t_c]["vxoff"], base=f, vreg=vr,
                           currents=cur[tag])
        n_dco += len(dpts)
        tables[tag] = filled(m, f)
        note = ["%s: %g C, vdd %g V, vreg %.5f V. Measured: coarse %s at fine 0 and 63; fine %s at bands %s."
                % (tag, t_c, v_c, vr, " ".join(str(c) for c in codes),
                   " ".join(str(k) for k in DRIFT_CURVE), " ".join(str(c) for c in sorted(set(bands.values())))),
                "Other coarse codes at fine 0 and 63: the corner's f times f(%s)/f(corner) interpolated "
                "linearly in the code between measured codes, held beyond them (benches/model.py)." % tag,
                settle_note(settle[t_c], t_c)]
        write_table(os.path.join(data, "dco_%s.csv" % tag), tables[tag], note)
    # the model reads the ramp's table by its direction: the same file under that name
    shutil.copy(os.path.join(data, "dco_ramp.csv"),
                os.path.join(data, "dco_hot.csv" if t_end > temp else "dco_cold.csv"))
    # the regulator's load: the DCO's current from vreg at the band nearest 5 GHz, at the fine
    # code measured at every supply condition nearest 5 GHz, and its slope against vreg
    k5 = min((k for k in DRIFT_CURVE), key=lambda k: abs(f[(c5, k)] - NOISE_F_HZ))
    load = {"code": (c5, k5), "f_hz": f[(c5, k5)], "i0": cur["nom"][(c5, k5)],
            "gl": (cur["vhi"][(c5, k5)] - cur["vlo"][(c5, k5)]) / (vregs["vhi"] - vregs["vlo"])}
    log("dco: %d points in %d runs of the deck" % (n_dco, mm.DCO_RUNS[0]))
    log("dco: load at coarse %d fine %d (%.3f GHz): %.1f uA at vreg %g V, %.1f uA/V"
        % (c5, k5, load["f_hz"] / 1e9, load["i0"] * 1e6, vref, load["gl"] * 1e6))
    return f, bands, tables, t_end, n_dco, settle, n_settle, vregs, load


def measure_ldo(wd, data, header, netlist, vdd, load):
    """The regulator as the model uses it, loaded as the DCO at its code nearest 5 GHz (i0 + gl
    (vreg - vref)): vreg at vdd 0.665, the corner's and 0.735 V; its response to a 70 mV step each
    way every 4 ns over 1 us; vreg's noise with vref's; the start-up settle. Writes ldo.csv,
    ldo_step.csv, ldo_noise.csv, ldo_start.csv; returns the figures to print."""
    run = os.path.join(wd, "ldo")
    src = mm.ldo_source(netlist)
    log("ldo: the regulator from %s; load %.1f uA + %.1f uA/V" % (src, load["i0"] * 1e6, load["gl"] * 1e6))
    i0, gl = load["i0"], load["gl"]
    dc = mm.ldo_dc_noise(os.path.join(run, "dc"), header, i0, gl, src)
    ts, h_up, v_up = mm.ldo_step(os.path.join(run, "step_up"), header, i0, gl, VLO, VHI, src)
    _, h_dn, v_dn = mm.ldo_step(os.path.join(run, "step_dn"), header, i0, gl, VHI, VLO, src)
    st = mm.ldo_startup(os.path.join(run, "start"), header, i0, gl, dc["vreg_0"], src)
    # the step runs start from their operating points: those must be the DC runs' values
    for tag, v0, ref in (("up", v_up, dc["vreg_lo"]), ("dn", v_dn, dc["vreg_hi"])):
        if abs(v0 - ref) > 20e-6:
            raise BenchFail("ldo: the %s step starts at %.6f V, the DC run gave %.6f V" % (tag, v0, ref))
    settle_ns = st["settle_s"] * 1e9 if st["settled"] else (mm.LDO_START_SPAN + 1e-6) * 1e9
    if not st["settled"]:
        log("ldo: vreg not within a race step of its DC value by the power-up run's end (%.2f mV off); "
            "the settle time is written as the run's span plus 1 us, which fails the margin"
            % (st["dev_end_v"] * 1e3))
    write_pairs(os.path.join(data, "ldo.csv"),
                [("vdd_lo_v", VLO), ("vdd_hi_v", VHI), ("vreg_at_vdd_lo_v", dc["vreg_lo"]),
                 ("vreg_at_vdd_v", dc["vreg_0"]), ("vreg_at_vdd_hi_v", dc["vreg_hi"]),
                 ("step_dvdd_v", mm.LDO_STEP_V), ("startup_settle_ns", settle_ns),
                 ("load_ua", i0 * 1e6), ("load_ua_per_v", gl * 1e6), ("idd_ua", dc["idd_0"] * 1e6)])
    # vreg under the running ring at the same code: the model's vreg at every supply moves by its
    # offset from the DC point (docs/failures.md 95, design review Q9)
    lr = ldo_run(wd, header, netlist, load["code"], dc["vreg_0"])
    run_off = vreg_at_run(data, lr, dc["vreg_0"])
    log("ldo: vreg %.3f mV at DC under the load model, %.3f mV under the running ring" % (dc["vreg_0"] * 1e3,
                                                                                           lr["vreg_run"] * 1e3))
    with open(os.path.join(data, "ldo_step.csv"), "w") as fh:
        fh.write("# vreg's move after a vdd step of +-70 mV (0.665 <-> 0.735 V, 100 ps edge): its mean over "
                 "each 4 ns from the step's mid-edge (t_ns: the period's start); load %.2f uA + %.2f uA/V (benches/model_ldo_step.sp)\n"
                 % (i0 * 1e6, gl * 1e6))
        fh.write("t_ns,dvreg_up_v,dvreg_dn_v\n")
        for t, a, b in zip(ts, h_up, h_dn):
            fh.write("%.0f,%.6e,%.6e\n" % (t * 1e9, a, b))
    with open(os.path.join(data, "ldo_noise.csv"), "w") as fh:
        fh.write("# vreg's noise at vdd %g V with vref's (%.0f nV/sqrt(Hz) white at the cell's input); "
                 "benches/model_ldo_dc.sp\n" % (vdd, mm.LDO_VREF_NOISE_V_RTHZ * 1e9))
        fh.write("f_hz,svreg_v2_hz\n")
        for fq, sv in zip(dc["f"], dc["svreg"]):
            fh.write("%.6e,%.6e\n" % (fq, sv))
    with open(os.path.join(data, "ldo_start.csv"), "w") as fh:
        fh.write("# power-up: vdd 0 -> %g V over %.0f ns from t = 0, every node from 0 V; every 4 ns "
                 "(benches/model_ldo_start.sp)\n" % (vdd, mm.LDO_START_RAMP * 1e9))
        fh.write("t_ns,vreg_v\n")
        for t in np.arange(0.0, st["t"][-1], 4e-9):
            fh.write("%.0f,%.6e\n" % (t * 1e9, float(np.interp(t, st["t"], st["vreg"]))))
    def rej_db(dv_reg, dv_dd):
        return 20 * math.log10(max(abs(dv_reg), 1e-12) / abs(dv_dd))
    f_, sv = dc["f"], dc["svreg"]
    band = (f_ >= 1e5) & (f_ <= 1e8)
    fb, sb = f_[band], sv[band]
    rms = math.sqrt(float(np.sum(0.5 * (sb[1:] + sb[:-1]) * np.diff(fb))))
    def settle_of(h):
        out = np.nonzero(np.abs(h - h[-1]) > mm.LDO_RACE_STEP_V)[0]
        return (ts[out[-1] + 1] if len(out) else 0.0) * 1e9
    figs = [("meas_ldo_load_ua", i0 * 1e6), ("meas_ldo_load_ua_per_v", gl * 1e6),
            ("meas_ldo_vreg_mv", dc["vreg_0"] * 1e3), ("meas_ldo_vreg_run_mv", lr["vreg_run"] * 1e3),
            ("meas_ldo_vreg_run_offset_mv", run_off * 1e3),
            ("meas_ldo_dc_rej_db", rej_db(dc["vreg_hi"] - dc["vreg_lo"], VHI - VLO))]
    if vdd - VLO > 1e-6:
        figs.append(("meas_ldo_dc_rej_down_db", rej_db(dc["vreg_0"] - dc["vreg_lo"], vdd - VLO)))
    if VHI - vdd > 1e-6:
        figs.append(("meas_ldo_dc_rej_up_db", rej_db(dc["vreg_hi"] - dc["vreg_0"], VHI - vdd)))
    figs += [("meas_ldo_step_up_peak_mv", float(np.max(np.abs(h_up))) * 1e3),
             ("meas_ldo_step_up_end_mv", float(h_up[-1]) * 1e3),
             ("meas_ldo_step_up_settle_ns", settle_of(h_up)),
             ("meas_ldo_step_dn_peak_mv", float(np.max(np.abs(h_dn))) * 1e3),
             ("meas_ldo_step_dn_end_mv", float(h_dn[-1]) * 1e3),
             ("meas_ldo_step_dn_settle_ns", settle_of(h_dn)),
             ("meas_ldo_noise_1mhz_nv", math.sqrt(float(np.interp(1e6, f_, sv))) * 1e9),
             ("meas_ldo_noise_100k_100m_uv", rms * 1e6),
             ("meas_ldo_startup_settle_us", settle_ns * 1e-3)]
    return figs


def pwrup_wait_us():
    """The logic's wait from reset to its first band-search race: rtl/sequencer.sv's PWRUP_CYCLES
    ckr cycles (one a reference period)."""
    path = os.path.join(ROOT, "rtl", "sequencer.sv")
    m = re.search(r"parameter\s+int\s+PWRUP_CYCLES\s*=\s*(\d+)", open(path).read())
    if not m:
        raise BenchFail("rtl/sequencer.sv has no PWRUP_CYCLES parameter")
    return int(m.group(1)) / FREF * 1e6


def measure_tdc(wd, data, header, netlist, corner, tau_line):
    # The sweep's layout: the corner's sizing-table stage delay, or the stage delay of the lines
    # measured through this header (tau_line) where that is longer: the table knows nothing of
    # the header's wire load, and with doubled wires its delay left the rising window's last
    # code edges outside the sweep (docs/failures.md, 62). At wires = 1 both give the same plan.
    tau0 = max(mm.tdc_tau_guess(corner), tau_line)
    log("tdc: sweep laid out for a %.2f ps stage" % tau0)
    r = mm.tdc_measure(os.path.join(wd, "tdc"), header, netlist, tau0, log=log)
    rows = r["rows"]
    # The model's reader wants 100 rows or more (a plan of fewer reads, 58-72, read the middle
    # code edges up to 2 ps later at tt through the reads' history: not used, the report of the
    # budget-model branch): between two measured reads of the same code (the saturated
    # stretches) the table repeats that code every 50 ps. No lookup moves: the nearest measured
    # read on either side has that code.
    fill = []
    for (d0, q0, _), (d1, q1, _) in zip(rows, rows[1:]):
        if q0 == q1:
            fill += [(x, q0) for x in np.arange(50.0 * math.floor(d0 / 50.0) + 50.0, d1 - 1.0, 50.0) if x > d0 + 1.0]
    with open(os.path.join(data, "tdc.csv"), "w") as fh:
        fh.write("# %d reads measured (benches/model_meas.py, tdc_plan); %d rows at multiples of 50 ps between "
                 "two measured reads of the same code repeat it (the reader wants 100 rows or more; no "
                 "lookup moves); the +2000 ps row is the -2000 ps read\n" % (len(rows), len(fill)))
        fh.write("dt_ps,q\n")
        for dt, q in sorted([(dt, q) for dt, q, _ in rows] + fill):
            fh.write("%.2f,%d\n" % (dt, q))
        # +2000 ps is the same instant as -2000 ps (the reference's falling edge)
        first = [q for dt, q, _ in rows if abs(dt + 2000.0) < 1e-6]
        if not first:
            raise BenchFail("tdc: no read at -2000 ps")
        fh.write("%.2f,%d\n" % (2000.0, first[0]))
    if r["unclean"]:
        log("tdc: %d reads with an output not yet within 10 %% of a rail (taken at mid-rail)" % r["unclean"])
    log("tdc: tau %.3f ps, %d reads" % (r["tau_ps"], len(rows)))
    return r


def code_nearest(f, band, target):
    """(band, fine) nearest the target on the band's measured fine curve (linear between points)."""
    pts = sorted((k, v) for (c, k), v in f.items() if c == band)
    best = min(range(64), key=lambda k: abs(float(np.interp(k, [p[0] for p in pts], [p[1] for p in pts])) - target))
    return band, best


def measure_noise(wd, data, header, netlist, code=None):
    try:
        import ring_noise  # benches/ring_noise.py (another part of the project)
    except BaseException as e:  # a stub that exits on import fails here too
        raise BenchFail("benches/ring_noise.py could not be imported (%s: %s)" % (type(e).__name__, e))
    if not hasattr(ring_noise, "measure"):
        raise BenchFail("benches/ring_noise.py has no measure(work_dir, header, netlist, f_target_hz)")
    try:
        import inspect
        kw = {"code": code} if code and "code" in inspect.signature(ring_noise.measure).parameters else {}
        r = ring_noise.measure(os.path.join(wd, "noise"), header, netlist, NOISE_F_HZ, **kw)
    except BaseException as e:
        raise BenchFail("ring_noise.measure failed (%s: %s)" % (type(e).__name__, e))
    pairs = []
    for k in ("white_fm_dbc_1mhz", "flicker_corner_hz", "f_meas_hz"):
        v = r.get(k) if isinstance(r, dict) else None
        if v is None or not math.isfinite(float(v)):
            raise BenchFail("ring_noise.measure returned no finite %s" % k)
        pairs.append((k, float(v)))
    write_pairs(os.path.join(data, "noise.csv"), pairs)
    return dict(pairs)


def measure_all(wd, data, header, netlist, corner):
    os.makedirs(data, exist_ok=True)
    for name in os.listdir(data):   # a data folder holds this run's files only
        os.remove(os.path.join(data, name))
    temp = mm.header_value(header, "temp")
    vdd = mm.header_value(header, "vdd")
    t0 = time.time()
    figs = []
    failures = []

    f, bands, tables, t_end, n_dco, settle, n_settle, vregs, load = measure_dco(wd, data, header, netlist, temp, vdd)
    t_dco = time.time() - t0
    vref = mm.header_value(header, "vref")
    with open(os.path.join(data, "corner.csv"), "w") as fh:
        fh.write("name,temp_c,vdd_v,temp_ramp_end_c,vreg_v,vreg_lo_v,vreg_hi_v\n%s,%g,%g,%g,%.6g,%.6g,%.6g\n"
                 % (corner, temp, vdd, t_end, vref, vregs["vlo"], vregs["vhi"]))
    figs += [("meas_fmin_ghz", min(f.values()) / 1e9), ("meas_fmax_ghz", max(f.values()) / 1e9),
             ("meas_dco_points", n_dco), ("meas_dco_settle_runs", n_settle),
             ("meas_dco_vxoff_mv", settle[temp]["vxoff"] * 1e3),
             ("meas_dco_vxoff_ramp_mv", settle[t_end]["vxoff"] * 1e3),
             ("meas_dco_settle_shift_pct", (settle[temp]["tper_rest"] / settle[temp]["tper"] - 1) * 100)]
    c5 = bands[5.0e9]
    for tag in ("ramp", "vlo", "vhi"):
        figs.append(("meas_f_%s_band5_fine32_ratio" % tag, tables[tag][(c5, 32)] / f[(c5, 32)]))
    # the ring's supply gain at the band nearest 5 GHz, fine 32: (df/f) / (dvreg/vreg)
    figs.append(("meas_dco_dfdvreg_pct_pct", (tables["vhi"][(c5, 32)] - tables["vlo"][(c5, 32)]) / f[(c5, 32)]
                 / (vregs["vhi"] - vregs["vlo"]) * vref))

    t1 = time.time()
    figs += measure_ldo(wd, data, header, netlist, vdd, load)
    wait = pwrup_wait_us()
    settle_us = dict(figs)["meas_ldo_startup_settle_us"]
    figs += [("meas_startup_wait_us", wait), ("meas_startup_settle_margin_us", wait - settle_us)]
    t_ldo = time.time() - t1

    t1 = time.time()
    # the stage delay from the lines alone, at the corner and at each drift condition (M3); the
    # corner's first, as it lays out the transfer's sweep
    line = {"": mm.tdcline_tau(os.path.join(wd, "tdcline", "corner"), header, netlist)}
    tdc = measure_tdc(wd, data, header, netlist, corner, line[""])
    figs += [("meas_tdc_tau_ps", tdc["tau_ps"]), ("meas_tdc_reads", len(tdc["rows"]))]

    for tag, t_c, v_c in drift_conditions(temp, vdd):
        if t_c == temp and v_c == vdd:
            line[tag] = line[""]
        else:
            line[tag] = mm.tdcline_tau(os.path.join(wd, "tdcline", tag),
                                       cond_header(wd, header, tag, t_c, v_c), netlist)
    log("tdc line: tau %.3f ps at the corner (transfer: %.3f ps), ramp %.3f, vlo %.3f, vhi %.3f"
        % (line[""], tdc["tau_ps"], line["ramp"], line["vlo"], line["vhi"]))
    t_tdc = time.time() - t1

    t1 = time.time()
    log("div: delay and latency after hold (N 10, 5 GHz)")
    div = mm.div_measure(os.path.join(wd, "div"), header, netlist)
    log("retime: cycles, delay and aperture (5 GHz)")
    ret = mm.retime_measure(os.path.join(wd, "retime"), header, netlist)
    t_del = time.time() - t1
    pairs = delay_pairs(div, ret, tdc["tau_ps"], line)
    write_pairs(os.path.join(data, "delays.csv"), pairs)
    log("retime: aperture known to %.1f ps (rising ckr) and %.1f ps (falling)"
        % (ret["retime_aperture_res_ps"], ret["retime_fall_aperture_res_ps"]))
    figs += [("meas_" + k, v) for k, v in pairs if k != "tdc_tau_ps"]

    t1 = time.time()
    log("noise: benches/ring_noise.py at 5.0 GHz")
    try:
        code = code_nearest(f, bands[5.0e9], NOISE_F_HZ)
        log("noise: at coarse %d fine %d (the corner's table)" % code)
        nz = measure_noise(wd, data, header, netlist, code)
        figs += [("meas_" + k, v) for k, v in nz.items()]
    except BenchFail as e:
        failures.append(str(e))
    t_noise = time.time() - t1
    wall = time.time() - t0
    log("measurement wall time: dco %.0f s, regulator %.0f s, tdc %.0f s, div and retime %.0f s, noise %.0f s"
        % (t_dco, t_ldo, t_tdc, t_del, t_noise))
    for k, v in figs:
        figure(k, v)
    figure("meas_wall_s", wall, "%.1f")
    return failures


# ---------------------------------------------------------------------------------------------
# 2. the model

def run_model(args, data, out, what):
    if not os.path.isfile(MODEL_EXE) or not os.access(MODEL_EXE, os.X_OK):
        raise BenchFail("the model executable %s is missing (build model/ first)" % MODEL_EXE)
    os.makedirs(out, exist_ok=True)
    cmd = [MODEL_EXE, "--data", data, "--out", out] + args
    log("model: %s" % " ".join(cmd))
    p = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(out, "%s.log" % what), "w") as fh:
        fh.write(p.stdout + "\n" + p.stderr)
    figs = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", ln)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchFail("model (%s): unparsed figure line: %s" % (what, ln))
        elif ln.strip():
            log("model: " + ln)
    for ln in p.stderr.splitlines():
        log("model: " + ln)
    if p.returncode != 0:
        raise BenchFail("model (%s) exited %d" % (what, p.returncode))
    return figs


# ---------------------------------------------------------------------------------------------
# The regulator under the running DCO (benches/model_ldo_run.sp; design review Q9)

LDO_RUN_TSTOP = 14e-9    # the whole-loop deck's regulator settles at the ring's load within 10 ns
LDO_RUN_TMEAS = 8e-9     # vreg's mean and the ring's period from here to the end (about 30 cycles)
LDO_RUN_NCYC = 25


def ldo_run(wd, header, netlist, code, vreg_dc):
    """vreg's mean with the DCO running at `code` (coarse, fine) as the regulator's load, and the
    ring's frequency there: {'vreg_run', 'f_run'} (V, Hz). One 14 ns transient from vreg at
    vreg_dc, the DC point under the load model (benches/model_ldo_run.sp has the reasons)."""
    run = os.path.join(wd, "ldo", "run")
    mm.prepare(run, "model_ldo_run.sp")
    inc = (mm.includes(header, netlist, ["dco.sp"])
           + '.include "%s"\n' % os.path.join(HERE, "loop_code.sp")
           + ".param coarse=%d fine=%d tstop=%.4e tmeas=%.4e ncyc=%d vreg_ic=%.7f\n"
           % (code[0], code[1], LDO_RUN_TSTOP, LDO_RUN_TMEAS, LDO_RUN_NCYC, vreg_dc))
    with open(os.path.join(run, "model_ldo_run.inc"), "w") as fh:
        fh.write(inc)
    _, m = mm.run_deck(run, "model_ldo_run.sp", "model_ldo_run.log")
    for k in ("vreg_run", "ta", "tb"):
        if k not in m:
            raise BenchFail("regulator under the running DCO: %s not measured (%s)" % (k, run))
    if not m["tb"] > m["ta"] > LDO_RUN_TMEAS:
        raise BenchFail("regulator under the running DCO: bad crossing times %g %g (%s)" % (m["ta"], m["tb"], run))
    return {"vreg_run": m["vreg_run"], "f_run": (LDO_RUN_NCYC - 1) / (m["tb"] - m["ta"])}


def vreg_at_run(data, run, vreg_dc):
    """ldo.csv's vreg at the three supplies moved by the running load's offset from the DC point
    (vreg_run - vreg_at_vdd_v): the model's vreg is then the regulator's under the ring's current,
    and the supply steps' differences stay the DC runs'. Returns the offset (V)."""
    path = os.path.join(data, "ldo.csv")
    rows = [ln.rstrip("\n").split(",") for ln in open(path)]
    off = run["vreg_run"] - vreg_dc
    out = []
    for r in rows:
        if r[0] in ("vreg_at_vdd_lo_v", "vreg_at_vdd_v", "vreg_at_vdd_hi_v"):
            r = [r[0], "%.6g" % (float(r[1]) + off)]
        out.append(r)
    out.append(["vreg_dc_at_vdd_v", "%.6g" % vreg_dc])
    out.append(["vreg_run_offset_v", "%.6g" % off])
    with open(path, "w") as fh:
        fh.write("".join(",".join(r) + "\n" for r in out))
    return off


# ---------------------------------------------------------------------------------------------
# 3. compare

def read_traj(path):
    if not os.path.isfile(path):
        raise BenchFail("trajectory %s is missing" % path)
    d = np.genfromtxt(path, delimiter=",", names=True)
    if d.dtype.names is None or "t_ns" not in d.dtype.names or "f_ghz" not in d.dtype.names:
        raise BenchFail("%s: want columns t_ns,f_ghz" % path)
    t, f = np.atleast_1d(d["t_ns"]), np.atleast_1d(d["f_ghz"])
    if len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(f))):
        raise BenchFail("%s: fewer than 2 rows or a row that is not a number" % path)
    return t, f


def run_transistors(out, state):
    """benches/loop.py --compare from the state file, in out/transistors/. Returns its folder and
    the `name = number` lines it printed."""
    trdir = os.path.join(out, "transistors")
    os.makedirs(trdir, exist_ok=True)
    cmd = [sys.executable, os.path.join(HERE, "loop.py"), "--compare", "--state", state, "--out", trdir]
    log("compare: %s" % " ".join(cmd))
    p = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(trdir, "loop_compare.log"), "w") as fh:
        fh.write(p.stdout + "\n" + p.stderr)
    tr = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", ln)
        if m:
            try:
                tr[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    if p.returncode != 0:
        raise BenchFail("benches/loop.py --compare exited %d (log %s): %s"
                        % (p.returncode, trdir, " | ".join(p.stderr.strip().splitlines()[-3:])))
    return trdir, tr


def step_state(state, out, tr):
    """The state the model's step starts from: calstate's state.txt with phase_ps replaced by the
    first divided edge's phase that the transistor run measured (start_phase_ps), written as
    out/state_step.txt. Both runs must start from the same phase for the relock comparison to
    judge the model: the transistor deck places its first divided edge from nominal delays
    (RUN_TO_DIV_S in benches/loop.py, tt's at every corner), so at ss it started 76-125 ps from
    the phase calstate asked for, and the relock time turns on single TDC reads after the step
    (docs/failures.md, 80). Only the start is taken from the transistor run, nothing it
    measured after the step."""
    if "start_phase_ps" not in tr or not math.isfinite(tr["start_phase_ps"]):
        raise BenchFail("benches/loop.py --compare printed no start_phase_ps: the model's step "
                        "cannot start from the transistors' start phase")
    ph = tr["start_phase_ps"]
    if not -0.5e12 / FREF < ph < 0.5e12 / FREF:
        raise BenchFail("the transistors' start_phase_ps %.1f is outside half a reference period" % ph)
    lines, asked = [], None
    for ln in open(state):
        key = ln.split("#")[0].partition("=")[0].strip()
        if key == "phase_ps":
            asked = float(ln.split("#")[0].partition("=")[2])
            ln = ("phase_ps = %.1f   # the transistors' start_phase_ps (benches/loop.py --compare); "
                  "calstate's %s\n" % (ph, ln.split("#")[0].partition("=")[2].strip()))
        lines.append(ln)
    if asked is None:
        raise BenchFail("%s has no phase_ps" % state)
    path = os.path.join(out, "state_step.txt")
    with open(path, "w") as fh:
        fh.write("# the model's step: state.txt with the transistors' start phase (benches/model.py)\n")
        fh.writelines(lines)
    return path, asked, ph


def compare_model(out, data, state, trdir, tr):
    """The model's step against the transistor run in trdir (tr: the figures it printed): the
    model starts from the transistors' own start phase (step_state), and the relock times and
    trajectories are compared."""
    if "relock_seen" not in tr:
        raise BenchFail("benches/loop.py --compare printed no relock_seen")
    seen = tr["relock_seen"] == 1
    if seen and not tr.get("relock_ns", 0) > 0:
        raise BenchFail("benches/loop.py --compare printed no positive relock_ns")
    sstate, asked, ph = step_state(state, out, tr)
    log("compare: the model's step starts at the transistors' start phase %.1f ps (calstate asked %.2f)"
        % (ph, asked))
    mdl = run_model(["--task", "step", "--tables", "step", "--from", "19", "--to", "20", "--state", sstate],
                    data, out, "step")
    if "relock_ns" not in mdl or not mdl["relock_ns"] > 0:
        raise BenchFail("the model printed no positive relock_ns on the step")
    t_tr, f_tr = read_traj(os.path.join(trdir, "traj_tr.csv"))
    # benches/loop.py stamps each reference cycle's frequency at the cycle's end, from the ckr edge
    # that takes the RATIO write; the model stamps it at the cycle's middle from the same write:
    # half a reference period brings the transistors' stamps onto the model's.
    t_tr = t_tr - 0.5e9 / FREF
    tm = os.path.join(out, "traj_model.csv")
    if not os.path.isfile(tm) and os.path.isfile(os.path.join(out, "step.csv")):
        log("compare: the model wrote step.csv, not traj_model.csv: reading step.csv")
        tm = os.path.join(out, "step.csv")
    t_md, f_md = read_traj(tm)
    w = t_tr >= 0.0
    if np.count_nonzero(w) < 2:
        raise BenchFail("traj_tr.csv has fewer than 2 rows after the step")
    if t_md[0] > t_tr[w][0] + 4.0 or t_md[-1] < t_tr[w][-1] - 4.0:
        raise BenchFail("the model's trajectory (%.1f..%.1f ns) does not cover the transistors' "
                        "window (%.1f..%.1f ns)" % (t_md[0], t_md[-1], t_tr[w][0], t_tr[w][-1]))
    diff = np.interp(t_tr[w], t_md, f_md) - f_tr[w]
    traj_err = math.sqrt(float(np.mean(diff ** 2))) / (FREF / 1e9) * 100.0
    figure("compare_start_phase_ps", ph, "%.1f")
    figure("compare_start_phase_cal_ps", asked, "%.2f")
    figure("relock_model_ns", mdl["relock_ns"])
    figure("traj_err_pct", traj_err)
    figure("relock_tr_seen", 1 if seen else 0)
    if seen:
        figure("relock_tr_ns", tr["relock_ns"])
        figure("relock_err_pct", abs(mdl["relock_ns"] - tr["relock_ns"]) / tr["relock_ns"] * 100.0)
    else:
        # No relock time on transistors within the run: relock_err_pct is not printed, so its row
        # fails (no value) and stands in signoff/pending with this reason.
        log("compare: the transistor loop did not lock within its run after the step; "
            "no relock time to compare (the model relocked in %.1f ns)" % mdl["relock_ns"])
    if "sim_wall_s" in tr:
        figure("compare_tr_sim_wall_s", tr["sim_wall_s"], "%.1f")
    for k in ("deck_wall_s", "sim_span_ns", "s_per_sim_ns"):
        if k not in tr:
            raise BenchFail("benches/loop.py --compare printed no %s" % k)
        figure("compare_tr_" + k, tr[k], "%.2f")
    if "supply_ramp_ps" in tr:
        # > 0 when the transistor run's plain start aborted and its supplies were ramped (ff)
        figure("compare_tr_supply_ramp_ps", tr["supply_ramp_ps"], "%d")


def measure_step_tables(wd, data, header, netlist, corner):
    """The tables the model's tasks calstate and step read (`--tables step`, model/README.md),
    measured at the corner, nothing else: the benches share no results, and the compare bench
    measures only what the step uses (design review Q1). Writes corner.csv, dco_nom.csv (as the
    model bench: every coarse code at fine 0 and 63, the fine curves at the bands nearest 2.5,
    3.75 and 5.0 GHz; calstate's band search reads every band), dco_vlo.csv and dco_vhi.csv
    measured at the two bands nearest 4.75 and 5.0 GHz (fine 0, 16, 32, 48, 63; filled to every
    code as the model bench fills its drift tables: they carry the ring's supply gain for vreg's
    offset from vref), tdc.csv, delays.csv (the line's stage delay at the corner only: a step
    holds the corner), ldo.csv (vreg at vdd 0.665, the corner's and 0.735 V under the DCO's load at
    its code nearest 5 GHz, moved to the regulator's value under the running ring: ldo_run).
    No ramp, noise, regulator-step or start-up table. Returns the figures to print."""
    os.makedirs(data, exist_ok=True)
    for name in os.listdir(data):   # a data folder holds this run's files only
        os.remove(os.path.join(data, name))
    temp = mm.header_value(header, "temp")
    vdd = mm.header_value(header, "vdd")
    vref = mm.header_value(header, "vref")
    t0 = time.time()
    run = os.path.join(wd, "dco")
    log("dco: settling run of the off units' nets at the corner")
    st = mm.dco_settle(os.path.join(run, "settle"), header, netlist, log=log)
    pts = [(c, 0) for c in range(64)] + [(c, 63) for c in range(64)]
    cur = {"nom": {}, "vlo": {}, "vhi": {}}
    log("dco: the corner, %d points at fine 0 and 63 (vreg %g V)" % (len(pts), vref))
    f = mm.dco_measure(pts, os.path.join(run, "nom"), header, netlist, st["vxoff"], currents=cur["nom"])
    bands = {t: band_nearest(f, t) for t in BAND_TARGETS}
    curve = [(c, k) for c in sorted(set(bands.values())) for k in FINE_CURVE if (c, k) not in f]
    f.update(mm.dco_measure(curve, os.path.join(run, "nom"), header, netlist, st["vxoff"], base=f,
                            currents=cur["nom"]))
    write_table(os.path.join(data, "dco_nom.csv"), f,
                ["vdd %g V, vreg %g V (the header's vref, an ideal source)." % (vdd, vref), settle_note(st, temp)])
    # the supply tables at the step's two bands
    b19, b20 = band_nearest(f, 19 * FREF), band_nearest(f, 20 * FREF)
    sb = sorted({b19, b20})
    spts = [(c, k) for c in sb for k in DRIFT_CURVE]
    vregs = {"vlo": vref * (1 - VREG_STEP), "vhi": vref * (1 + VREG_STEP)}
    for tag in ("vlo", "vhi"):
        log("dco: %s (vreg %.4f V), %d points at bands %s" % (tag, vregs[tag], len(spts), sb))
        m = mm.dco_measure(spts, os.path.join(run, tag), header, netlist, st["vxoff"], base=f, vreg=vregs[tag],
                           currents=cur[tag])
        note = ["%s: %g C, vdd %g V, vreg %.5f V. Measured: fine %s at bands %s (the compare step's)."
                % (tag, temp, vdd, vregs[tag], " ".join(str(k) for k in DRIFT_CURVE), " ".join(str(c) for c in sb)),
                "Other codes: the corner's f times f(%s)/f(corner) interpolated linearly in the code between "
                "measured codes, held beyond them (benches/model.py)." % tag, settle_note(st, temp)]
        write_table(os.path.join(data, "dco_%s.csv" % tag), filled(m, f), note)
    with open(os.path.join(data, "corner.csv"), "w") as fh:
        fh.write("name,temp_c,vdd_v,temp_ramp_end_c,vreg_v,vreg_lo_v,vreg_hi_v\n%s,%g,%g,%g,%.6g,%.6g,%.6g\n"
                 % (corner, temp, vdd, ramp_end(temp), vref, vregs["vlo"], vregs["vhi"]))
    t_dco = time.time() - t0

    # the regulator at the DCO's load (its code nearest 5 GHz, as the model bench): DC, then under
    # the running ring
    t1 = time.time()
    c5 = bands[5.0e9]
    k5 = min(DRIFT_CURVE, key=lambda k: abs(f[(c5, k)] - NOISE_F_HZ)) if c5 in sb else None
    if k5 is None:
        raise BenchFail("the band nearest 5 GHz (%d) is not one of the step's bands %s" % (c5, sb))
    i0 = cur["nom"][(c5, k5)]
    gl = (cur["vhi"][(c5, k5)] - cur["vlo"][(c5, k5)]) / (vregs["vhi"] - vregs["vlo"])
    src = mm.ldo_source(netlist)
    dc = mm.ldo_dc_noise(os.path.join(wd, "ldo", "dc"), header, i0, gl, src)
    write_pairs(os.path.join(data, "ldo.csv"),
                [("vdd_lo_v", VLO), ("vdd_hi_v", VHI), ("vreg_at_vdd_lo_v", dc["vreg_lo"]),
                 ("vreg_at_vdd_v", dc["vreg_0"]), ("vreg_at_vdd_hi_v", dc["vreg_hi"]),
                 ("load_ua", i0 * 1e6), ("load_ua_per_v", gl * 1e6), ("idd_ua", dc["idd_0"] * 1e6)])
    lr = ldo_run(wd, header, netlist, (c5, k5), dc["vreg_0"])
    off = vreg_at_run(data, lr, dc["vreg_0"])
    log("ldo: vreg %.3f mV at DC under the load model, %.3f mV under the running ring (coarse %d fine %d, "
        "%.4f GHz)" % (dc["vreg_0"] * 1e3, lr["vreg_run"] * 1e3, c5, k5, lr["f_run"] / 1e9))
    t_ldo = time.time() - t1

    t1 = time.time()
    tau_line = mm.tdcline_tau(os.path.join(wd, "tdcline", "corner"), header, netlist)
    tdc = measure_tdc(wd, data, header, netlist, corner, tau_line)
    div = mm.div_measure(os.path.join(wd, "div"), header, netlist)
    ret = mm.retime_measure(os.path.join(wd, "retime"), header, netlist)
    # a step holds the corner: the line's drift figures are the corner's own
    write_pairs(os.path.join(data, "delays.csv"),
                delay_pairs(div, ret, tdc["tau_ps"], {k: tau_line for k in ("", "ramp", "vlo", "vhi")}))
    t_del = time.time() - t1
    wall = time.time() - t0
    log("compare tables' wall time: dco %.0f s, regulator %.0f s, tdc, div and retime %.0f s" % (t_dco, t_ldo, t_del))
    return [("compare_tables_wall_s", wall), ("compare_dco_points", len(f) + 2 * len(spts)),
            ("compare_ldo_vreg_dc_mv", dc["vreg_0"] * 1e3), ("compare_ldo_vreg_run_mv", lr["vreg_run"] * 1e3),
            ("compare_ldo_vreg_offset_mv", off * 1e3), ("compare_tdc_tau_ps", tdc["tau_ps"])]


def compare(wd, data):
    t0 = time.time()
    out = os.path.join(wd, "compare")
    os.makedirs(out, exist_ok=True)
    run_model(["--task", "calstate", "--tables", "step", "--from", "19", "--to", "20"], data, out, "calstate")
    state = os.path.join(out, "state.txt")
    if not os.path.isfile(state):
        raise BenchFail("the model wrote no state.txt (--task calstate)")
    trdir, tr = run_transistors(out, state)
    compare_model(out, data, state, trdir, tr)
    figure("compare_wall_s", time.time() - t0, "%.1f")


# The comparison runs at tt, ss and ff with wires = 1 and at tt with doubled wires (plan section
# 8; design review Q1): the compare deck writes the table before `run` on a bench clock and ends a
# few reference cycles after the lock flag (benches/loop.py --compare), so a compare run at tt
# simulates about 150 ns, not 237.5 ns (run R-5), and measures only the step's tables. The doubled
# run's whole-loop benches are what CI's frame gives up first: compare at ss and ff with doubled
# wires is not run (the bench says so and fails, and its rows stand in signoff/pending under
# lomvar-w2 with that reason).
COMPARE_W2_CORNERS = ("tt",)
COMPARE_W1_CORNERS = ("tt", "ss", "ff")


def compare_runs_here(header, corner):
    try:
        wires = mm.dm.header_value(header, "wires")
    except (mm.dm.DcoMeasError, OSError) as e:
        log("compare bench FAILED: the corner header's wire count cannot be read (%s)" % e)
        return False
    if wires != 1 and corner not in COMPARE_W2_CORNERS:
        log("compare bench NOT RUN: with wires %g the transistor comparison runs at %s only "
            "(CI's frame: two sign-off runs share the 8 cores); corner %s is not run, so its rows "
            "fail here and stand in signoff/pending" % (wires, ", ".join(COMPARE_W2_CORNERS), corner))
        return False
    if wires == 1 and corner not in COMPARE_W1_CORNERS:
        log("compare bench NOT RUN: with wires 1 the transistor comparison runs at %s only "
            "(CI time: a whole compare run at %s would take about 100 minutes beside the rest); its rows "
            "fail here and stand in signoff/pending" % (", ".join(COMPARE_W1_CORNERS), corner))
        return False
    return True


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--compare", action="store_true", help="go on to the 19 -> 20 step comparison")
    ap.add_argument("--measure-only", action="store_true", help="measure and write the data folder only")
    a = ap.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        wd = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        log("model bench: %s is not set (run under signoff, or set SIGNOFF_HEADER, SIGNOFF_NETLIST, "
            "SIGNOFF_DIR and SIGNOFF_CORNER)" % e)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    data = os.path.join(wd, "data")
    if a.compare and not compare_runs_here(header, corner):
        return 3
    try:
        if a.compare:
            # the compare bench: the step's tables, the calibrated state, the transistors' step and
            # the model's (the model bench runs every other task on its own tables)
            t0 = time.time()
            for k, v in measure_step_tables(wd, data, header, netlist, corner):
                figure(k, v)
            compare(wd, data)
            figure("compare_bench_wall_s", time.time() - t0, "%.1f")
            return 0
        failures = measure_all(wd, data, header, netlist, corner)
        if failures:
            raise BenchFail("; ".join(failures))
        if a.measure_only:
            log("model bench: --measure-only, the model was not run")
            return 0
        figs = run_model([], data, os.path.join(wd, "model_out"), "model")
        for k, v in figs.items():
            figure(k, v)
        if not figs:
            raise BenchFail("the model printed no figures")
    except (BenchFail, mm.MeasError) as e:
        log("model bench FAILED: %s" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
