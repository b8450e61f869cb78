"""The whole-loop deck of Lomvar: corner set-up, preset codes, loop gains, deck writer and judge.

Used by benches/loop.py (the `loop` bench). Every figure it returns comes from the ngspice run it
made; any ngspice error, failed measurement or missing vector raises.
"""
import math
import os
import re
import subprocess
import sys
import tomllib

FREF = 250e6
TREF = 1.0 / FREF
LEVELS = ("dco", "tdc", "div", "lomvar")          # level files: instantiate leaves only
BLOCKS = ("dco", "tdc", "div", "retime", "obuf")  # blocks that have a bench-only model
TAU_PS_DESIGN = 7.0                               # TDC step used for the first loop gains (plan: 6-9 ps)

# The d_cosim wrapper's vectors (rtl/README.md): one input and one output vector.
VIN = (["ckr", "div_clk", "ref", "rst_n"] + [f"q{i}" for i in range(16)] + ["reg_we"]
       + [f"reg_addr{i}" for i in range(4)] + [f"reg_wdata{i}" for i in range(16)])
VOUT = ([f"reg_rdata{i}" for i in range(16)] + [f"coarse{i}" for i in range(6)]
        + [f"fine{i}" for i in range(63)] + [f"div_p{i}" for i in range(4)]
        + ["div_s", "div_hold", "locked", "fault"])


class BenchError(Exception):
    pass


def parse_blocks(spec):
    out = {b: "spice" for b in BLOCKS}
    for item in filter(None, spec.split(",")):
        b, _, kind = item.partition("=")
        if b not in BLOCKS or kind not in ("spice", "behav"):
            raise SystemExit(f"loop bench: bad --blocks item '{item}' (block in {BLOCKS}, kind spice|behav)")
        out[b] = kind
    return out


def run_ngspice(deck, work, log):
    """Run one batch ngspice job in `work`; raise on any error line or a non-zero exit."""
    with open(os.path.join(work, log), "w") as fh:
        p = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=fh, stderr=subprocess.STDOUT)
    text = open(os.path.join(work, log), errors="replace").read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"(^|\s)(error|Error|ERROR)\b|failed|aborted|doAnalyses|timestep too small", ln)
           and "Warning" not in ln]
    if p.returncode != 0 or bad:
        raise BenchError(f"ngspice {deck} failed (exit {p.returncode}): " + "; ".join(bad[:5]))
    return text


class Corner:
    """The corner's header, leaf netlist and parameters: signoff's, or the typical corner's."""

    def __init__(self, root, work, header, netlist, vdd, params, name):
        self.root, self.work, self.header, self.netlist = root, work, header, netlist
        self.vdd, self.params, self.name = vdd, params, name

    @classmethod
    def from_env(cls, root, work):
        if os.environ.get("SIGNOFF_HEADER"):
            params = {k[8:].lower(): float(v) for k, v in os.environ.items()
                      if k.startswith("SIGNOFF_") and k[8:].lower() in ("rscale", "cscale", "cwire", "sigvt1")}
            return cls(root, work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       float(os.environ["SIGNOFF_VDD"]), params, os.environ.get("SIGNOFF_CORNER", "?"))
        # Stand-alone: the typical corner of the locked limits, and every leaf in spice/.
        lim = tomllib.load(open(os.path.join(root, "signoff", "lomvar.limits.toml"), "rb"))
        c = next(x for x in lim["corner"] if x["name"] == "tt")
        pm = os.path.join(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", "7nm_TT.pm")
        hdr = os.path.join(work, "header.spice")
        with open(hdr, "w") as fh:
            fh.write(f"* tt (stand-alone)\n.include {pm}\n.option seed=1\n.temp {c['temp']}\n"
                     f".param vdd={c['vdd']}\n")
            for k, v in c["params"].items():
                fh.write(f".param {k}={v}\n")
        return cls(root, work, hdr, None, c["vdd"], dict(c["params"]), "tt")

    def leaves(self, blocks):
        """The leaf netlist: signoff's, or every leaf of the transistor blocks in use."""
        if self.netlist:
            return f".include {self.netlist}\n"
        out = []
        for f in sorted(os.listdir(os.path.join(self.root, "spice"))):
            stem = f[:-3]
            if not f.endswith(".sp") or stem in LEVELS:
                continue
            block = next((b for b in BLOCKS if stem == b or stem.startswith(b + "_")), None)
            if block and blocks.get(block) == "behav":
                continue
            out.append(f".include {os.path.join(self.root, 'spice', f)}\n")
        return "".join(out)

    def levels(self, blocks, names):
        out = []
        for b in names:
            if blocks.get(b) == "behav":
                out.append(f".include {os.path.join(self.root, 'benches', 'behav', b + '.sp')}\n")
            elif b in LEVELS:
                out.append(f".include {os.path.join(self.root, 'spice', b + '.sp')}\n")
        return "".join(out)

    def tau_ps(self, blocks):
        return TAU_PS_DESIGN

    def spiceinit(self):
        with open(os.path.join(self.work, ".spiceinit"), "w") as fh:
            fh.write("set num_threads=1\n")
            fh.write(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")


# ---------------------------------------------------------------------------------------------
# DCO measurement for the preset codes

def dco_freqs(env, blocks, points, work, tag="dco"):
    """Measure the DCO (with the output buffer on ph0) at each (coarse, fine) point: one ngspice
    run with `alter` of the control sources per point; frequency from 6 periods after start-up."""
    env.spiceinit()
    vdd = env.vdd
    lines = [f"* Lomvar loop bench: DCO frequency at the preset search points ({env.name})\n",
             f".include {env.header}\n", ".param mm=0\n", env.leaves(blocks),
             env.levels(blocks, ["dco"]), env.levels(blocks, ["obuf"]) if blocks["obuf"] == "behav" else "",
             f"Vdd vp 0 {vdd}\nVen en 0 PWL(0 0 20p {vdd})\n"]
    for k in range(6):
        lines.append(f"Vc{k} c{k} 0 0\n")
    for i in range(63):
        lines.append(f"Vf{i} f{i} 0 0\n")
    cs = " ".join(f"c{k}" for k in range(6))
    fs = " ".join(f"f{i}" for i in range(63))
    lines.append(f"Xdco en {cs} {fs} ph0 ckd vp 0 dco\nXbuf ph0 out vp 0 obuf\nCload out 0 20f\n")
    lines.append(".control\n")
    for j, (c, f) in enumerate(points):
        for k in range(6):
            lines.append(f"alter Vc{k} dc = {vdd if (c >> k) & 1 else 0}\n")
        for i in range(63):
            lines.append(f"alter Vf{i} dc = {vdd if i < f else 0}\n")
        lines.append("tran 4p 6n 0 4p uic\n")
        lines.append(f"meas tran ta{j} when v(ph0)={vdd/2} rise=3\n")
        lines.append(f"meas tran tb{j} when v(ph0)={vdd/2} rise=9\n")
        lines.append(f"echo \"dcopt {j} $&ta{j} $&tb{j}\"\n")
        lines.append("destroy all\n")
    lines.append(".endc\n.end\n")
    deck = os.path.join(work, f"{tag}.sp")
    with open(deck, "w") as fh:
        fh.write("".join(lines))
    text = run_ngspice(deck, work, f"{tag}.log")
    out = {}
    for m in re.finditer(r"^dcopt (\d+) (\S+) (\S+)", text, re.M):
        j, ta, tb = int(m.group(1)), float(m.group(2)), float(m.group(3))
        if not tb > ta > 0:
            raise BenchError(f"DCO point {points[j]}: bad crossing times {ta} {tb}")
        out[points[j]] = 6.0 / (tb - ta)
    if len(out) != len(points):
        raise BenchError(f"DCO measurement: {len(out)} of {len(points)} points measured")
    return out


def preset_codes(env, blocks, ftarget, work):
    """The coarse band that holds ftarget nearest its fine mid-code, and the fine code there."""
    meas = {}

    def f(c, fine):
        if (c, fine) not in meas:
            meas.update(dco_freqs(env, blocks, [(c, fine)], work, tag=f"dco_c{c}_f{fine}"))
        return meas[(c, fine)]

    lo, hi = 0, 63                     # f falls with the code: find the band whose mid holds ftarget
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(mid, 32) >= ftarget:
            lo = mid
        else:
            hi = mid
    c = lo if abs(f(lo, 32) - ftarget) <= abs(f(hi, 32) - ftarget) else hi
    pts = [(c, 0), (c, 16), (c, 32), (c, 48), (c, 63)]
    meas.update(dco_freqs(env, blocks, [p for p in pts if p not in meas], work, tag="dco_band"))
    fl = [(fi, meas[(c, fi)]) for _, fi in pts]
    if not fl[-1][1] <= ftarget <= fl[0][1]:
        raise BenchError(f"band {c} spans {fl[-1][1]/1e9:.4f}..{fl[0][1]/1e9:.4f} GHz: "
                         f"{ftarget/1e9:.3f} GHz is outside it")
    fine = None
    for (f0, v0), (f1, v1) in zip(fl, fl[1:]):
        if v1 <= ftarget <= v0:
            fine = f0 + (v0 - ftarget) / (v0 - v1) * (f1 - f0)
            kfine = (v0 - v1) / (f1 - f0)
    return {"coarse": c, "fine": int(round(fine)), "kfine": kfine, "f_hi": fl[0][1],
            "f_lo": fl[-1][1], "f_mid": ftarget}


def gains(kfine, n, tau_ps):
    """Kp, Ki for a 10 MHz closed-loop bandwidth with zeta = 1.2 (plan section 3):
    G = K_fine / (N fref^2 tau) is the TDC error one fine LSB makes in one reference cycle;
    2 zeta wn = G Kp and wn^2 = G Ki; the -3 dB bandwidth is 2.808 wn at zeta = 1.2."""
    g = kfine / (n * FREF ** 2 * tau_ps * 1e-12)
    wn = 2 * math.pi * 10e6 / FREF / 2.808
    return 2 * 1.2 * wn / g, wn * wn / g


# ---------------------------------------------------------------------------------------------
# The whole-loop deck

# Register map of rtl/README.md
REG = {"control": 0, "ratio": 1, "coarse": 2, "fine": 3, "kp": 4, "ki": 5, "status": 6, "e": 10}
CTRL_RUN = 1


class LoopDeck:
    def __init__(self, env, blocks, work, n, coarse, fine, kp, ki, cycles, jitter_cycles, phase_ps, fdco,
                 step_at):
        self.env, self.blocks, self.work = env, blocks, work
        self.n, self.coarse, self.fine, self.kp, self.ki = n, coarse, fine, kp, ki
        self.cycles, self.jcycles, self.phase_ps, self.fdco = cycles, jitter_cycles, phase_ps, fdco
        self.t_run = 32.5e-9                                 # the `run` write
        self.step_at = step_at
        self.t_end = self.t_run + cycles * TREF
        self.t_jit = self.t_end - jitter_cycles * TREF
        self.cosim = os.path.join(env.root, "build", "rtl", "cosim", "lomvar_cosim_vlng.so")

    def ref_wave(self, tref0, vdd):
        """PWL points of the reference: rising edges at tref0 + k T, shifted phase_ps earlier for
        every edge from step_at on (a divided edge then reads phase_ps late)."""
        pts, k = [], 0
        while True:
            t = tref0 + k * TREF
            if t > self.t_end + TREF:
                break
            if t >= self.step_at:
                t -= self.phase_ps * 1e-12
            for tt, v in ((t, 0.0), (t + 10e-12, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + 10e-12, 0.0)):
                pts.append(f"{tt:.6e} {v}")
            k += 1
        return " ".join(pts)

    def reg_writes(self):
        kp_code = int(round(self.kp * (1 << 12)))
        ki_code = int(round(self.ki * (1 << 16)))
        return [("ratio", self.n), ("coarse", self.coarse), ("fine", self.fine),
                ("kp", kp_code), ("ki", ki_code)]

    def vectors(self):
        """d_source file: rst_n, reg_we, reg_addr[3:0], reg_wdata[15:0] at each time."""
        rows = []

        def row(t, rst, we, addr, data):
            bits = [rst, we] + [(addr >> i) & 1 for i in range(4)] + [(data >> i) & 1 for i in range(16)]
            rows.append(f"{t:.4e} " + " ".join(f"{b}s" for b in bits))

        # ckr rises 0.3-0.9 ns after each reference falling edge (3 + 4k ns). Each write holds its
        # address and data over one whole 4 ns slot, [4k + 0.5, 4k + 4.5] ns, so the ckr edge that
        # takes it comes about 3 ns after they change: a write whose ckr edge came under 1 ns after
        # the change was lost (docs/failures.md, 25).
        row(0.0, 0, 0, 0, 0)
        row(10.5e-9, 1, 0, 0, 0)                            # >= 2 ckr and 2 ref edges in reset
        t = 12.5e-9
        for name, val in self.reg_writes():
            row(t, 1, 1, REG[name], val & 0xFFFF)
            t += 4e-9
        if abs(t - self.t_run) > 1e-12:
            raise BenchError("register writes do not end at the start of the loop")
        row(self.t_run, 1, 1, REG["control"], CTRL_RUN)
        row(self.t_run + 4e-9, 1, 0, REG["e"], 0)
        path = os.path.join(self.work, "regs.vec")
        with open(path, "w") as fh:
            fh.write("* Lomvar loop bench: rst_n reg_we reg_addr[0..3] reg_wdata[0..15]\n")
            fh.write("\n".join(rows) + "\n")
        return path

    def write(self):
        env, vdd = self.env, self.env.vdd
        vec = self.vectors()
        if not os.path.exists(self.cosim):
            raise BenchError(f"no cosim library {self.cosim}: run `make rtl` first")
        # Reference: rising at t_ref0 + k*4 ns; its phase sets the first divided edge's error.
        tref0 = 1e-9
        ref_pwl = self.ref_wave(tref0, vdd)
        cs = " ".join(f"c{k}" for k in range(6))
        fs = " ".join(f"f{i}" for i in range(63))
        qs = " ".join(f"q{i}" for i in range(16))
        d_in = " ".join(["d_ckr", "d_div", "d_ref", "d_rst"] + [f"d_q{i}" for i in range(16)]
                        + ["d_we"] + [f"d_a{i}" for i in range(4)] + [f"d_w{i}" for i in range(16)])
        d_out = " ".join([f"d_r{i}" for i in range(16)] + [f"d_c{i}" for i in range(6)]
                         + [f"d_f{i}" for i in range(63)] + [f"d_p{i}" for i in range(4)]
                         + ["d_s", "d_hold", "d_locked", "d_fault"])
        a_out = " ".join([f"r{i}" for i in range(16)] + [f"c{i}" for i in range(6)]
                         + [f"f{i}" for i in range(63)] + [f"p{i}" for i in range(4)]
                         + ["s", "hold", "locked", "fault"])
        save = " ".join(["v(clk_out)", "v(locked)", "v(fault)", "v(ref)", "v(div)", "v(ckr)", "v(ebus)"])
        ebus = " + ".join(f"{1 << i} * (v(r{i}) > {vdd / 2})" for i in range(16))
        w0 = self.t_end - 32 * TREF
        meas = "".join(f"meas tran i_{b} avg i(vs{b}) from={w0} to={self.t_end}\n"
                       for b in ("dco", "tdc", "div", "ret", "buf"))
        # Time steps (plan section 8): at most 1/66 of a DCO cycle to lock (>= 50 steps a cycle);
        # over the last reference cycles <= 1 ps (200 steps a cycle at 5 GHz). ngspice caps the
        # step at a sixth of the period of a SIN source whose period is >= 1.75 tmax, without the
        # breakpoints (and first-order steps) a PULSE would force: a 170 GHz sine from t_jit on.
        tstep = 1.0 / self.fdco / 66
        fsin = 170e9
        deck = f"""* Lomvar whole-loop bench ({env.name}): N = {self.n}, preset coarse {self.coarse} fine {self.fine}
.include {env.header}
.param mm=0
{env.leaves(self.blocks)}{env.levels(self.blocks, BLOCKS + ("lomvar",))}
* supplies, one a block, for the power figure
Vsdco vdco 0 {vdd}
Vstdc vtdc 0 {vdd}
Vsdiv vdiv 0 {vdd}
Vsret vret 0 {vdd}
Vsbuf vbuf 0 {vdd}
Ven en 0 PWL(0 0 20p {vdd})
* Reference: 250 MHz, 10 ps edges; its edges from {self.step_at * 1e9:.1f} ns on come {self.phase_ps:.0f} ps
* earlier, after the divider has been released: the phase error the loop starts from.
Vref ref 0 PWL({ref_pwl})
Xtop ref en {cs} {fs} p0 p1 p2 p3 s hold {qs} ckr div clk_out vdco vtdc vdiv vret vbuf 0 lomvar
Cload clk_out 0 20f
* the logic, Verilated, through d_cosim (rtl/README.md: one input vector, one output vector)
Ain [ckr div ref {qs}] [d_ckr d_div d_ref {' '.join(f'd_q{i}' for i in range(16))}] a2d
Asrc [d_rst d_we {' '.join(f'd_a{i}' for i in range(4))} {' '.join(f'd_w{i}' for i in range(16))}] vsrc
Alogic [{d_in}] [{d_out}] logic
Aout [{d_out}] [{a_out}] d2a
Rhold hold 0 1G
* the read-back word as one number, so the waveform file stays small
Bebus ebus 0 V = {ebus}
.model a2d adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-13 fall_delay=1e-13
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model vsrc d_source input_file="{vec}"
.model logic d_cosim simulation="{self.cosim}" delay=1e-12
* the last {self.jcycles} reference cycles at <= 1 ps steps (see the time steps above)
Vstep vstep 0 SIN(0 1 {fsin} {self.t_jit})
Cstep vstep 0 1p
.options method=trap
.control
save {save} i(vsdco) i(vstdc) i(vsdiv) i(vsret) i(vsbuf)
tran {tstep} {self.t_end} 0 {tstep} uic
{meas}set numdgt=12
wrdata loop.dat {save}
.endc
.end
"""
        path = os.path.join(self.work, "loop.sp")
        with open(path, "w") as fh:
            fh.write(deck)
        return path

    def run(self):
        self.env.spiceinit()
        deck = self.write()
        text = run_ngspice(deck, self.work, "loop.log")
        currents = {}
        for b in ("dco", "tdc", "div", "ret", "buf"):
            m = re.search(rf"^i_{b}\s*=\s*(\S+)", text, re.M)
            if not m:
                raise BenchError(f"loop.log: no measured supply current i_{b}")
            currents[b] = float(m.group(1))
        t, cols = read_wrdata(os.path.join(self.work, "loop.dat"))
        return t, cols, currents


def read_wrdata(path):
    """ngspice wrdata: columns time v1 time v2 ...; returns (t, [v1, v2, ...])."""
    t, cols = [], None
    with open(path) as fh:
        for ln in fh:
            p = ln.split()
            if not p:
                continue
            try:
                vals = [float(x) for x in p]
            except ValueError:
                continue                                    # a header line
            if cols is None:
                cols = [[] for _ in range(len(vals) // 2)]
            t.append(vals[0])
            for k in range(len(cols)):
                cols[k].append(vals[2 * k + 1])
    if not t:
        raise BenchError(f"{path}: no data")
    return t, cols


def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), by linear interpolation."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def value_at(t, v, tx):
    import bisect
    i = bisect.bisect_left(t, tx)
    return v[min(i, len(v) - 1)]


def edge_tool(root, datfile, column, t_from, t_to, prefix, threshold):
    exe = os.path.join(root, "build", "tools", "edges", "edges")
    if not os.access(exe, os.X_OK):
        raise BenchError(f"no edge tool {exe}: build the tools first (make tools)")
    p = subprocess.run([exe, "--column", str(column), "--from", repr(t_from), "--to", repr(t_to),
                        "--threshold", repr(threshold),
                        "--prefix", prefix, datfile], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"edge tool failed: {p.stderr.strip()}")
    figs = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", ln.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
        elif ln.strip():
            print("# " + ln.strip().replace(" = ", " is "), file=sys.stderr)
    return figs


def judge(res, deck, root):
    """The loop's figures from its waveforms (see benches/loop.py for their meaning)."""
    t, cols, currents = res
    vdd = deck.env.vdd
    clk, locked, fault, ref, div, ckr, ebus = cols[:7]
    if t[-1] < deck.t_end * 0.999:
        raise BenchError(f"the run stopped at {t[-1]:.3e} s, before {deck.t_end:.3e} s")
    figs = {}
    t_lock = next((tt for tt, v in zip(t, locked) if tt > deck.t_run and v > vdd / 2), None)
    lock_end = locked[-1] > vdd / 2
    figs["lock_flag"] = int(lock_end)
    figs["lock_ns"] = round((t_lock - deck.t_run) * 1e9, 2) if t_lock else -1
    figs["fault_flag"] = int(fault[-1] > vdd / 2)

    def word_at(tx):
        return int(round(value_at(t, ebus, tx)))

    def fresh_errors(t_from, t_to):
        """TDC errors of the fresh samples read back (register 0xA: fresh count in bits 15:8,
        the last fresh error, signed, in bits 4:0) 2 ns after each ckr rising edge."""
        out, last = [], None
        for tc in ck_up:
            if not t_from <= tc < t_to:
                continue
            w = word_at(tc + 2e-9)
            cnt, e = w >> 8, w & 0x1F
            e = e - 32 if e & 0x10 else e
            if last is not None and cnt != last:
                out.append(e)
            last = cnt
        return out

    # TDC error of each fresh sample: read back after each ckr rising edge, before the next one.
    ck_up = crossings(t, ckr, vdd / 2)
    # Every register write is read back at the end of its slot (rdata follows reg_addr).
    for k, (name, val) in enumerate(deck.reg_writes()):
        got = word_at(12.5e-9 + 4e-9 * (k + 1) - 0.1e-9)
        if got != val & 0xFFFF:
            raise BenchError(f"register {name} reads back {got}, not the {val} written")
    w0 = deck.t_end - 32 * TREF
    e_win = fresh_errors(w0 - TREF, deck.t_end - 2.5e-9)
    if len(e_win) < 28:
        raise BenchError(f"only {len(e_win)} fresh TDC samples in the last 32 reference cycles")
    figs["e_max_abs_lsb"] = max(abs(e) for e in e_win)
    figs["fresh_samples_window"] = len(e_win)
    e_start = fresh_errors(deck.t_run + 4.5e-9, deck.t_run + 80e-9)
    figs["start_err_lsb"] = e_start[0] if e_start else -99
    ref_up = crossings(t, ref, vdd / 2)
    div_up = [x for x in crossings(t, div, vdd / 2) if x > deck.t_run]
    if not div_up or not ref_up:
        raise BenchError("no divided or reference edge after the start of the loop")
    near = min(ref_up, key=lambda r: abs(r - div_up[0]))
    figs["start_phase_ps"] = round((div_up[0] - near) * 1e12, 1)

    dat = os.path.join(deck.work, "loop.dat")
    win = edge_tool(root, dat, 1, w0, deck.t_end, "win_", vdd / 2)
    figs["period_ps"] = win["win_period_ps"]
    figs["period_err_pct"] = round(abs(win["win_period_ps"] - 1e12 / (deck.n * FREF))
                                   / (1e12 / (deck.n * FREF)) * 100, 4)
    # Power: mean supply current of each block over the window (ngspice .meas avg), times vdd.
    total = 0.0
    for name, i in currents.items():
        p = -i * vdd
        figs[f"power_{name}_uw"] = round(p * 1e6, 2)
        total += p
    figs["power_mw"] = round(total * 1e3, 4)
    jit = edge_tool(root, dat, 1, deck.t_jit, deck.t_end, "clk_", vdd / 2)
    figs.update(jit)
    # The run's own time steps: <= 1/50 of a DCO cycle to lock, <= 1 ps over the jitter window.
    import bisect
    ij = bisect.bisect_left(t, deck.t_jit)
    figs["lock_max_step_ps"] = round(max(b - a for a, b in zip(t[:ij], t[1:ij + 1])) * 1e12, 3)
    figs["jitter_max_step_ps"] = round(max(b - a for a, b in zip(t[ij:-1], t[ij + 1:])) * 1e12, 3)
    if figs["lock_max_step_ps"] > 1e12 / deck.fdco / 50 or figs["jitter_max_step_ps"] > 1.0:
        raise BenchError(f"time steps too long: {figs['lock_max_step_ps']} ps to lock, "
                         f"{figs['jitter_max_step_ps']} ps over the jitter window")
    # The start must saturate the TDC, with a phase error of at least 1.5 TDC spans.
    span_ps = 16 * deck.env.tau_ps(deck.blocks)
    start_ok = abs(figs["start_err_lsb"]) == 8 and abs(figs["start_phase_ps"]) >= 1.5 * span_ps
    if not start_ok:
        print(f"# the start did not saturate the TDC by 1.5 spans ({1.5 * span_ps:.0f} ps): "
              f"first error {figs['start_err_lsb']}, phase {figs['start_phase_ps']} ps", file=sys.stderr)
    figs["start_saturated"] = int(start_ok)
    ok = (start_ok and lock_end and figs["e_max_abs_lsb"] <= 2 and figs["period_err_pct"] <= 0.1)
    figs["locked"] = int(ok)
    return figs
