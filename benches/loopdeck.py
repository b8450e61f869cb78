"""Helpers of the whole-loop bench (benches/loop.py): the corner's files, the small files that the
plain decks benches/loop.sp and benches/loop_dco.sp include, the ngspice run with its log check,
and the readers of what the decks write. The decks themselves are not written here: each run copies
them as they stand into its folder.

Every figure comes from the ngspice run that made it; any ngspice error, unexpected warning,
failed measurement or missing vector raises BenchError.
"""
import bisect
import os
import re
import shutil
import subprocess
import tomllib

FREF = 250e6
TREF = 1.0 / FREF
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ("dco", "tdc", "div", "lomvar")          # level files: they instantiate leaves only
BLOCKS = ("dco", "tdc", "div", "retime", "obuf")  # blocks that have a bench-only model
TAU_PS_DESIGN = 7.0                               # TDC step the first gains use (plan: 6-9 ps)

# ---------------------------------------------------------------------------------------------
# The logic's register map: the ONE table the benches write through (rtl/README.md for the
# first cut; the interface contract for the new map). REGMAP names the one the cosim library
# speaks: the contract's since rtl/regs.sv holds the table select (rebuild the library with
# `bash rtl/cosim/build.sh`). LOOP_REGMAP (with LOOP_COSIM, another library) runs a library of the
# other map.
REGMAP = os.environ.get("LOOP_REGMAP", "contract")
ADDR = {
    "first_cut": {"ctrl": 0x0, "ratio": 0x1, "coarse": 0x2, "fine": 0x3, "kp": 0x4, "ki": 0x5,
                  "status": 0x6, "e_rb": 0xA},
    "contract": {"ctrl": 0x0, "ratio": 0x1, "tsel": 0x2, "coarse": 0x3, "fine": 0x4, "kp": 0x5,
                 "ki": 0x6, "offset": 0x7, "status": 0x9, "e_rb": 0xF},
}[REGMAP]
# CTRL written to start: run (first cut); run with track_en kept at its reset value (contract,
# cal = 0: the preset start from the table row RATIO).
CTRL_RUN = {"first_cut": 0x0001, "contract": 0x0011}[REGMAP]
# Reset values: a write that would leave one unchanged is left out (every write costs 4 ns of
# simulated time with the DCO running).
RESET = {"ratio": 20, "tsel": 20, "coarse": 32, "fine": 32, "kp": 0x0400, "ki": 0x0800, "offset": 0}

# Warnings a loop or DCO log may carry, each with its reason. Any other warning fails the bench
# (design review L4), as do errors, aborts and a singular matrix (a FinFET with a floating
# fourth node shows as "singular matrix: check node <instance>#e": design review L3).
EXPECTED_WARNINGS = [
    # The kit's BSIM-CMG cards carry version, coremod, capmod and nseg, which the OSDI build of
    # the model does not take: ngspice warns once a card and ignores them (checked below: no
    # other parameter may be refused).
    (r"^Warning: Model issue on line \d+ :$", "kit model card parameters the OSDI model ignores"),
]
IGNORED_MODEL_PARAMS = {"version", "coremod", "capmod", "nseg"}


class BenchError(Exception):
    pass


# The regulator's uic start (spice/ldo.sp, instance Xldo of spice/lomvar.sp, under Xtop in the
# loop deck): vreg and the vref filter's node at their settled values, the power-on one-shot
# open. Each entry is (node, value as an expression of the header's params); loop_ic.inc holds
# them as .ic lines. They must name nodes of spice/ldo.sp as it stands: ngspice fails on an .ic of
# a node that does not exist. (The regulator's ports and .ic lines: its designer's STATUS note.)
LDO_IC = [
    ("xtop.vreg", "vref"),
    ("xtop.xldo.vf", "vref"),
    ("xtop.xldo.npor", "vdd"),
]

# The step guard (benches/loop.sp): breakpoints every GUARD_START_GAP_S over [0, GUARD_START_S] (the
# uic start; at ff it aborted at 58 ps) and every GUARD_GAP_S over GUARD_WINDOW_S after each edge of
# the TDC's clock buffer input (both edges: the rise fires the 16 flops, the fall precharges them;
# each aborted in a TDC-only trap test at ff, docs/loop.md). The clock follows its buffer's input
# by about 10 ps and the flops resolve 10-30 ps after it. Tried on that test at ff (30 ns, 60 clock
# edges, runs T-1..T-6 of docs/loop.md): no guard aborted at the second rise; 1 ps over 60 ps after
# the rise only passed the rises and aborted at a fall; 1 / 60, 2 / 60 and 2 / 40 ps on both edges
# ran through (4 / 40 ps ran 22 ns, stopped there). 2 ps over 40 ps: steps of 0.2-0.8 ps there
# (each breakpoint restarts at a tenth of the gap, first order), about 100 time points a window,
# a tenth of a reference cycle's 1,000 at 4 ps (three windows a cycle, with ckr's below).
GUARD_START_GAP_S = 1e-12     # the least delay an XSPICE digital model takes (docs/failures.md 2)
GUARD_START_S = 200e-12
GUARD_GAP_S = 2e-12
GUARD_WINDOW_S = 40e-12
GUARD_CLOCK = "xtop.xtdc.r8"  # the input of the TDC's clock buffer (spice/tdc.sp, Xcb: r8 -> ck)
# ... and after each rise of ckr, the logic's clock: 2 ps later its outputs (the DCO's code, the
# divider's controls) switch together over their 10 ps bridges, and the DCO's drivers, banks and
# the divider follow; at ff run C-4 aborted 16 ps after the ckr edge that took `run`.
GUARD_CKR = "ckr"


def write_ic(work):
    write(work, "loop_ic.inc", "* the regulator's uic start (LDO_IC in benches/loopdeck.py)\n"
          + "".join(f".ic v({n})={{{v}}}\n" for n, v in LDO_IC))


def write_guard(work, tdc_on_transistors=True, ckr_node=None):
    """loop_guard.inc: the step guard (benches/loop.sp has the reasons). `ckr_node`: the logic's
    clock as the deck's bridge reads it (GUARD_CKR; ckl in the compare deck, benches/loop.sp)."""
    ckr_node = ckr_node or GUARD_CKR
    gap_ps = GUARD_GAP_S * 1e12
    n = int(round(GUARD_WINDOW_S / GUARD_GAP_S))
    sg_ps = GUARD_START_GAP_S * 1e12
    pts = [f"{k * sg_ps:g}p 0" for k in range(int(round(GUARD_START_S / GUARD_START_GAP_S)) + 1)]
    out = ["* Lomvar loop bench, the step guard (written by benches/loop.py; benches/loop.sp has the reasons)",
           f"* the uic start: a corner every {sg_ps:g} ps up to {GUARD_START_S * 1e12:g} ps, a breakpoint each",
           "Vgst gst 0 PWL("]
    for i in range(0, len(pts), 16):
        out.append("+ " + " ".join(pts[i:i + 16]))
    out += ["+ )", "Rgst gst 0 1meg"]
    if tdc_on_transistors:
        d = f"{GUARD_GAP_S:.3e}"
        out += [f"* after each edge of the flops' clock: {n} breakpoints {gap_ps:g} ps apart, the first "
                f"{gap_ps:g} ps after the clock buffer's input crosses 0.45 / 0.55 vdd",
                f"Agck [{GUARD_CLOCK}] [gk0] gadc",
                ".model gadc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} "
                f"rise_delay={d} fall_delay={d}",
                f".model gbuf d_buffer rise_delay={d} fall_delay={d}",
                ".model gdac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p"]
        out += [f"Agb{k} gk{k - 1} gk{k} gbuf" for k in range(1, n + 1)]
        # both edges: the rise fires the flops, the fall precharges them (each aborted at ff)
        hs = [f"gk{k}" for k in range(1, n + 1)]
        vs = [f"gv{k}" for k in range(1, n + 1)]
        for i in range(0, len(hs), 20):
            out.append(f"Agd{i // 20} [{' '.join(hs[i:i + 20])}] [{' '.join(vs[i:i + 20])}] gdac")
        out += [f"Rgv{k} gv{k} 0 1meg" for k in range(1, n + 1)]
    # ckr: its rise only (the falls carry no logic event): the chain's outputs, gated by a window
    # that is high from ckr's rise until the chain's end (low after the fall, when ckr is low)
    out += [f"* after each rise of ckr: {n} breakpoints {gap_ps:g} ps apart, the first {gap_ps:g} ps "
            "after it crosses 0.55 vdd",
            f"Arck [{ckr_node}] [rk0] gadc",
            f".model rinv d_inverter rise_delay={GUARD_GAP_S:.3e} fall_delay={GUARD_GAP_S:.3e}",
            f".model rand d_and rise_delay={GUARD_GAP_S:.3e} fall_delay={GUARD_GAP_S:.3e}"]
    if not tdc_on_transistors:
        out += [f".model gadc adc_bridge in_low={{0.45*vdd}} in_high={{0.55*vdd}} "
                f"rise_delay={GUARD_GAP_S:.3e} fall_delay={GUARD_GAP_S:.3e}",
                f".model gbuf d_buffer rise_delay={GUARD_GAP_S:.3e} fall_delay={GUARD_GAP_S:.3e}",
                ".model gdac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p"]
    out += [f"Arb{k} rk{k - 1} rk{k} gbuf" for k in range(1, n + 1)]
    out += [f"Ari rk{n} rkn rinv", "Arw [rk0 rkn] rw rand"]
    out += [f"Arh{k} [rk{k} rw] rh{k} rand" for k in range(1, n)]
    hs = [f"rh{k}" for k in range(1, n)]
    vs = [f"rv{k}" for k in range(1, n)]
    for i in range(0, len(hs), 20):
        out.append(f"Ard{i // 20} [{' '.join(hs[i:i + 20])}] [{' '.join(vs[i:i + 20])}] gdac")
    out += [f"Rrv{k} rv{k} 0 1meg" for k in range(1, n)]
    write(work, "loop_guard.inc", "\n".join(out) + "\n")


COSIM = os.environ.get("LOOP_COSIM", os.path.join(ROOT, "build", "rtl", "cosim", "lomvar_cosim_vlng.so"))


def regmap_check():
    """Fail loudly when the cosim library's map and the one table here disagree: the library
    speaks the contract's map when its Verilated registers hold the table select `tsel`."""
    if not os.path.exists(COSIM):
        raise BenchError(f"no cosim library {COSIM}: run `bash rtl/cosim/build.sh` (make rtl) first")
    root_h = os.path.join(os.path.dirname(COSIM), "lomvar_cosim_vlng_obj_dir", "Vlng___024root.h")
    if not os.path.exists(root_h):
        raise BenchError(f"no {root_h} beside the cosim library: cannot tell its register map")
    has_tsel = "u_regs__DOT__tsel" in open(root_h).read()
    if has_tsel != (REGMAP == "contract"):
        raise BenchError(f"the cosim library {'has' if has_tsel else 'has no'} the table-select register "
                         f"but benches/loopdeck.py REGMAP is '{REGMAP}': switch the table")


def parse_blocks(spec):
    out = {b: "spice" for b in BLOCKS}
    for item in filter(None, spec.split(",")):
        b, _, kind = item.partition("=")
        if b not in BLOCKS or kind not in ("spice", "behav"):
            raise BenchError(f"bad --blocks item '{item}' (block in {BLOCKS}, kind spice|behav)")
        out[b] = kind
    return out


# ---------------------------------------------------------------------------------------------
# Running a deck

# The logic may lead the analog time by less than the deck's largest step (4 ps): then its time is
# within the resolution the deck has anywhere. Seen, always at a register write's data change (about
# 3 ns before the ckr edge that takes it): up to 2.34 ps in run R-3's loop and compare decks (0-5 a
# run), 0.90 ps in run C-2 and 2.12 ps in run C-1 (docs/loop.md).
COSIM_LEAD_MAX_S = 4e-12


def cosim_leads(text):
    """d_cosim's "XSPICE time is behind vtime" notes: ngspice cut back a step that the logic had
    already been run to (the logic cannot step back), so it leads the analog time by Cosim - XSPICE.
    Returns the leads in s."""
    return [float(m.group(2)) - float(m.group(1)) for m in
            re.finditer(r"XSPICE time is behind vtime:\s*XSPICE\s+(\S+)\s+Cosim\s+(\S+)", text)]


def check_log(text, what, pauses=0):
    """Errors, aborts and unexpected warnings of an ngspice log (design review L3, L4), and the
    logic running ahead of the analog time by 1 ps or more. `pauses`: the deck's own `stop`s
    (bench `loop`'s start), each logged once as "doAnalyses: pause requested"; one more fails."""
    lead = max(cosim_leads(text), default=0.0)
    if lead >= COSIM_LEAD_MAX_S:
        raise BenchError(f"{what}: the logic ran {lead * 1e12:.3f} ps ahead of the analog time "
                         "(d_cosim: XSPICE time is behind vtime)")
    lines = text.splitlines()
    bad = [ln for ln in lines
           if re.search(r"(^|\s)(error|ERROR|Error)\b|failed|aborted|doAnalyses|timestep too small"
                        r"|singular|too few nodes|unknown", ln) and not re.search(r"warning", ln, re.I)]
    paused = [ln for ln in bad if ln.strip() == "doAnalyses: pause requested"]
    if len(paused) > pauses:
        raise BenchError(f"{what}: {len(paused)} pauses of the transient, {pauses} expected")
    bad = [ln for ln in bad if ln.strip() != "doAnalyses: pause requested"]
    warns = [ln.strip() for ln in lines if re.search(r"warning", ln, re.I)]
    unexpected = [w for w in warns if not any(re.search(rx, w) for rx, _ in EXPECTED_WARNINGS)]
    refused = {m.group(1) for m in re.finditer(r"unrecognized parameter \((\w+)\)", text)}
    unexpected += [f"model parameter {p} refused" for p in sorted(refused - IGNORED_MODEL_PARAMS)]
    if bad or unexpected:
        raise BenchError(f"{what}: " + "; ".join((bad + ["unexpected: " + w for w in unexpected])[:6]))


def check_four_nodes(files):
    """Every FinFET instance (a card whose name starts with N) names four nodes before its model
    (design review L3): drain, gate, source, body."""
    bad = []
    for f in files:
        cards, lines = [], open(f, errors="replace").read().splitlines()
        for ln in lines:
            if ln.startswith("+") and cards:
                cards[-1] += " " + ln[1:]
            else:
                cards.append(ln)
        for c in cards:
            tok = c.split()
            if tok and tok[0][0] in "Nn" and not tok[0].startswith("."):
                model = next((i for i, x in enumerate(tok) if re.match(r"^[np]mos_\w+$", x, re.I)), None)
                if model is not None and model != 5:
                    bad.append(f"{os.path.basename(f)}: {tok[0]} names {model - 1} nodes")
    if bad:
        raise BenchError("FinFET instances without four nodes: " + "; ".join(bad[:5]))


def start_deck(work, deck, log):
    """Copy benches/DECK into `work` and start `ngspice -b DECK` there without waiting; finish it
    with finish_deck (a deck independent of the one run meanwhile: its own files in the folder)."""
    shutil.copyfile(os.path.join(ROOT, "benches", deck), os.path.join(work, deck))
    fh = open(os.path.join(work, log), "w")
    return (subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=fh, stderr=subprocess.STDOUT),
            fh, work, deck, log)


def finish_deck(started, pauses=0):
    p, fh, work, deck, log = started
    rc = p.wait()
    fh.close()
    text = open(os.path.join(work, log), errors="replace").read()
    if rc != 0:
        raise BenchError(f"ngspice {deck} exited {rc} (see {log})")
    check_log(text, f"{work}/{log}", pauses)
    return text


def run_deck(work, deck, log, pauses=0):
    """Copy benches/DECK as it stands into `work`, run `ngspice -b DECK` there, check the log."""
    shutil.copyfile(os.path.join(ROOT, "benches", deck), os.path.join(work, deck))
    with open(os.path.join(work, log), "w") as fh:
        p = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=fh, stderr=subprocess.STDOUT)
    text = open(os.path.join(work, log), errors="replace").read()
    if p.returncode != 0:
        raise BenchError(f"ngspice {deck} exited {p.returncode} (see {log})")
    check_log(text, f"{work}/{log}", pauses)
    return text


# ---------------------------------------------------------------------------------------------
# The corner

class Corner:
    """The corner's header and leaf netlist (signoff's, or the typical corner's stand-alone)."""

    def __init__(self, work, blocks):
        self.work, self.blocks = work, blocks
        if os.environ.get("SIGNOFF_HEADER"):
            self.header, self.netlist = os.environ["SIGNOFF_HEADER"], os.environ.get("SIGNOFF_NETLIST")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "?")
            m = re.search(r"^\.param\s+vref\s*=\s*(\S+)", open(self.header).read(), re.M)
            if not m:
                raise BenchError(f"{self.header}: no .param vref (the regulator's reference)")
            self.vref = float(m.group(1))
        else:
            lim = tomllib.load(open(os.path.join(ROOT, "signoff", "lomvar.limits.toml"), "rb"))
            c = next(x for x in lim["corner"] if x["name"] == "tt")
            pm = os.path.join(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", "7nm_TT.pm")
            self.header = os.path.join(work, "header.spice")
            with open(self.header, "w") as fh:
                fh.write(f"* tt (stand-alone)\n.include {pm}\n.option seed=1\n.temp {c['temp']}\n"
                         f".param vdd={c['vdd']}\n")
                for k, v in c["params"].items():
                    for var, val in lim.get("vars", {}).items():
                        v = str(v).replace("$" + var, str(val))
                    fh.write(f".param {k}={v}\n")
            self.netlist, self.vdd, self.name = None, float(c["vdd"]), "tt"
            self.vref = float(c["params"]["vref"])

    def write_paths(self):
        """loop_paths.inc and .spiceinit in the run folder."""
        inc = [f".include {self.header}", ".param mm=0"]
        if self.netlist:
            inc.append(f".include {self.netlist}")
        else:
            for f in sorted(os.listdir(os.path.join(ROOT, "spice"))):
                stem = f[:-3]
                block = next((b for b in BLOCKS if stem == b or stem.startswith(b + "_")), None)
                if f.endswith(".sp") and stem not in LEVELS and self.blocks.get(block) != "behav":
                    inc.append(f".include {os.path.join(ROOT, 'spice', f)}")
        for b in BLOCKS + ("lomvar",):
            if self.blocks.get(b) == "behav":
                inc.append(f".include {os.path.join(ROOT, 'benches', 'behav', b + '.sp')}")
            elif b in LEVELS:
                inc.append(f".include {os.path.join(ROOT, 'spice', b + '.sp')}")
        inc.append(f".include {os.path.join(ROOT, 'benches', 'loop_code.sp')}")
        check_four_nodes([ln.split(None, 1)[1] for ln in inc if ln.startswith(".include ")
                          and ln.split(None, 1)[1] != self.header])
        write(self.work, "loop_paths.inc", "\n".join(inc) + "\n")
        write(self.work, ".spiceinit", "set num_threads=1\n"
              f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")


def write(work, name, text):
    with open(os.path.join(work, name), "w") as fh:
        fh.write(text)


# ---------------------------------------------------------------------------------------------
# Preset codes: the DCO deck at one code a run

# The search's runs: the 3rd to the 7th rising crossing of ph0 (4 periods). Each run stops at the
# rise it reads, whatever the code, ratio and corner (benches/loop_dco.sp, its control block: a
# pause at each mid-level crossing, 2 kb pauses). A fixed 3.5 ns, tuned to tt's slowest searched
# band at N = 20 (coarse 31, 2.55 GHz: the 7th rise at 2.68 ns, 6.3-7.0 periods in), left the
# 7th rise out below about 1.8-2.0 GHz: at tt the N = 10 search's second probe (coarse 47, 1.87 GHz,
# the 7th rise at 3.77 ns) stopped the bench on a failed measure (run PS-0), and at ss every search's
# first (coarse 31, 1.71 GHz, 3.71 ns) would (design review Q10; runs PS-1..PS-10, docs/loop.md). The run's own tstop only bounds it: kb + 2 periods at F_FLOOR_HZ,
# 0.5 GHz, under the DCO's slowest code anywhere (f(63, 63) = 0.80 GHz at ss with doubled wires,
# docs/dco.md), so a ring that stopped fails on its measure at 18 ns and no live one reaches it.
# The regulated run: 15 periods from 10 ns, when the regulator's vreg has settled at the DCO's load
# (docs/loop.md, C-5). It too stops at its 16th rise (a fixed 14 ns held them only above about
# 4 GHz: at N <= 15, 3.75 GHz and under, 15 periods alone take 4 ns), and its bound follows the frequency it expects,
# the same code's at the ideal vref (the regulated one within 0.3 % of it at every corner), with
# a 20 % margin (REG_MARGIN): 10 ns and 17 periods at 0.8 f(ideal), 18.5 ns at 2.5 GHz, where the
# run ends at 16.4 ns.
F_FLOOR_HZ = 0.5e9
REG_MARGIN = 0.2
SEARCH_RUN = {"tstop": (7 + 2) / F_FLOOR_HZ, "ka": 3, "kb": 7, "tda": 0.0}
REG_RUN = {"ka": 1, "kb": 16, "tda": 10.0e-9}


def reg_tstop(f_expect):
    """The regulated run's bound: tda and kb + 1 periods at (1 - REG_MARGIN) of f_expect."""
    return REG_RUN["tda"] + (REG_RUN["kb"] + 1) / ((1.0 - REG_MARGIN) * f_expect)


def dco_freq(env, coarse, fine, cache, reg=False):
    key = (coarse, fine, reg)
    if key not in cache:
        if reg:
            r = dict(REG_RUN, tstop=reg_tstop(dco_freq(env, coarse, fine, cache)))
        else:
            r = SEARCH_RUN
        write(env.work, "loop_dco_param.inc",
              f".param coarse={coarse} fine={fine} reg={int(reg)} tstop={r['tstop']:.6e} "
              f"ka={r['ka']} kb={r['kb']} tda={r['tda']:.6e}\n")
        text = run_deck(env.work, "loop_dco.sp",
                        f"loop_dco_c{coarse}_f{fine}{'_reg' if reg else ''}.log", pauses=2 * r["kb"])
        m = re.search(r"^dcopt (\S+) (\S+)", text, re.M)
        d = re.search(r"^tab\s*=\s*(\S+)", text, re.M)
        try:
            ta, tb, tab = float(m.group(1)), float(m.group(2)), float(d.group(1))
        except (AttributeError, ValueError):
            raise BenchError(f"DCO at coarse {coarse} fine {fine}: no crossing times") from None
        # the interval from its own measure (7 digits; TB - TA from the echo carries 6 of each)
        if not (tb > ta > r["tda"] and abs(tab - (tb - ta)) <= 1e-4 * tab + 2e-13):
            raise BenchError(f"DCO at coarse {coarse} fine {fine}: bad crossing times {ta} {tb} {tab}")
        cache[key] = (r["kb"] - r["ka"]) / tab
    return cache[key]


def preset_codes(env, ftarget):
    """The band whose fine mid-code is nearest ftarget, and the fine code there (the frequency
    falls with either code), with its fraction: the FINE register takes 8 fractional bits and the
    loop's sigma-delta dithers them, as a calibrated row's code does. The band and the fine curve
    are measured at an ideal vreg = vref; one run of the regulator itself at the integer code
    below gives the ratio f(regulated) / f(ideal), and the fraction is set on the curve scaled by
    it. Without it the preset ran 0.14 % (one fine LSB) slow in the loop (run R-4, wires = 1), the
    TDC error sat at +4 for 80 ns on the loop's slow tail (Kp / Ki = 27 cycles) and the lock flag
    never rose (docs/failures.md 90)."""
    cache = {}
    lo, hi = 0, 63
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if dco_freq(env, mid, 32, cache) >= ftarget:
            lo = mid
        else:
            hi = mid
    c = min((lo, hi), key=lambda k: abs(dco_freq(env, k, 32, cache) - ftarget))
    fl = [(fi, dco_freq(env, c, fi, cache)) for fi in (0, 16, 32, 48, 63)]
    if not fl[-1][1] <= ftarget <= fl[0][1]:
        raise BenchError(f"band {c} spans {fl[-1][1]/1e9:.4f}..{fl[0][1]/1e9:.4f} GHz: "
                         f"{ftarget/1e9:.3f} GHz is outside it")
    for (f0, v0), (f1, v1) in zip(fl, fl[1:]):
        if v1 <= ftarget <= v0:
            fine = f0 + (v0 - ftarget) / (v0 - v1) * (f1 - f0)
            kfine = (v0 - v1) / (f1 - f0)
    # the two integer codes around it, at the ideal vref, and the regulated ratio at the lower
    f_lo = min(int(fine), 62)
    v_a, v_b = dco_freq(env, c, f_lo, cache), dco_freq(env, c, f_lo + 1, cache)
    ratio = dco_freq(env, c, f_lo, cache, reg=True) / v_a
    target = ftarget / ratio                    # the ideal-vref frequency that regulates to ftarget
    if v_b < v_a:
        fine_q = f_lo + (v_a - target) / (v_a - v_b)
    else:
        raise BenchError(f"band {c}: fine {f_lo + 1} is not slower than fine {f_lo}")
    fine_q = min(max(fine_q, 0.0), 63.0)
    fine_q = round(fine_q * 256) / 256          # the register's 8 fractional bits
    return {"coarse": c, "fine": fine_q, "fine_int": int(round(fine_q)) if fine_q < 63 else 63,
            "kfine": kfine, "f_hi": fl[0][1], "f_lo": fl[-1][1], "f_code": ftarget,
            "reg_ratio": ratio, "fine_reg_code": f_lo, "f_int_reg": dco_freq(env, c, f_lo, cache, reg=True)}


def gains(kfine, n, tau_ps):
    """Kp, Ki for a 10 MHz closed-loop bandwidth with zeta = 1.2 (plan section 3):
    G = K_fine / (N fref^2 tau) is the TDC error one fine LSB makes in one reference cycle;
    2 zeta wn = G Kp and wn^2 = G Ki; the -3 dB bandwidth is 2.808 wn at zeta = 1.2."""
    import math
    g = kfine / (n * FREF ** 2 * tau_ps * 1e-12)
    wn = 2 * math.pi * 10e6 / FREF / 2.808
    return 2 * 1.2 * wn / g, wn * wn / g


# ---------------------------------------------------------------------------------------------
# The loop deck's included files

def reg_rows(writes, t_first):
    """Register writes as (time, addr name, value): one a 4 ns slot from t_first (16.5 ns: the
    logic's reset is released two ckr edges after rst_n rises at 10.5 ns, so a write in the slot
    from 12.5 ns is lost; the first cut's RATIO write there read back right only because it wrote
    the reset value). ckr rises
    0.3-0.9 ns after each reference falling edge (3 + 4k ns); each write holds its address and data
    over one whole slot [4k + 0.5, 4k + 4.5] ns, so the ckr edge that takes it comes about 3 ns
    after they change (a write whose edge came under 1 ns after the change was lost: the design
    failures, entry 25)."""
    return [(t_first + 4e-9 * k, name, val) for k, (name, val) in enumerate(writes)]


def write_vectors(work, rows, t_end_writes, t_rst=10.5e-9, slot=None):
    """loop_regs.vec: rst_n reg_we reg_addr[0..3] reg_wdata[0..15] at each time; reset released at
    t_rst (10.5 ns: >= 2 ckr and 2 reference edges in reset); reg_we low after t_end_writes, with
    the address on E_RB so the read-back bus carries the TDC error of each fresh sample. `slot`
    gives each row's slot length (4 ns, a ckr cycle, unless given: the compare deck's bench-clock
    rows take 1 ns)."""
    out = ["* Lomvar loop bench: rst_n reg_we reg_addr[0..3] reg_wdata[0..15]"]
    slot = slot or [4e-9] * len(rows)

    def row(t, rst, we, addr, data):
        bits = [rst, we] + [(addr >> i) & 1 for i in range(4)] + [(data >> i) & 1 for i in range(16)]
        out.append(f"{t:.4e} " + " ".join(f"{b}s" for b in bits))

    row(0.0, 0, 0, 0, 0)
    row(t_rst, 1, 0, 0, 0)
    for k, (t, name, val) in enumerate(rows):
        row(t, 1, 1, ADDR[name], val & 0xFFFF)
        nxt = rows[k + 1][0] if k + 1 < len(rows) else t + slot[k]
        if nxt > t + slot[k] + 0.1e-9:                       # a gap: read E_RB, no write
            row(t + slot[k], 1, 0, ADDR["e_rb"], 0)
    row(max(t_end_writes, rows[-1][0] + slot[-1]), 1, 0, ADDR["e_rb"], 0)
    write(work, "loop_regs.vec", "\n".join(out) + "\n")


# The compare deck's bench clock (benches/loop.sp, pre = 1): the table's rows go in before `run`
# on a 1 GHz clock of the bench's own, not on ckr, so the deck starts a few reference cycles
# before its ratio step instead of about 70 ns (design review Q1). PRE_* times in s.
PRE_RST_S = 2.5e-9          # rst_n rises here, after the bench clock's rises at 1 and 2 ns
PRE_FIRST_S = 5.5e-9        # the first row: taken at the bench clock's rise at 6 ns, the fourth after
                            # rst_n (two release the logic's reset synchroniser)
PRE_PERIOD_S = 1e-9


def pre_rows(writes):
    """The bench clock's write rows: (time, name, value), one a 1 ns slot from PRE_FIRST_S, each
    taken at the clock's rise in the slot's middle."""
    return [(PRE_FIRST_S + PRE_PERIOD_S * k, name, val) for k, (name, val) in enumerate(writes)]


def write_pre(work, vdd, n_rows, t_switch):
    """loop_pre.inc (pre = 1): the bench clock Vpck, rising at 1, 2, ... ns up to the last row's
    rise (10 ps edges, high 0.5 ns), and the select Vpsel (1 V: the bench clock; 0 V from t_switch
    on: ckr). Bckl blends them into ckl, the logic's clock at the deck's bridge: at t_switch both
    clocks are low, and from then on v(ckl) = v(ckr) exactly."""
    last = PRE_FIRST_S + PRE_PERIOD_S * (n_rows - 1) + 0.5e-9
    pts, k = ["0 0"], 1
    while k * PRE_PERIOD_S <= last + 1e-12:
        t = k * PRE_PERIOD_S
        pts += [f"{t - 5e-12:.6e} 0", f"{t + 5e-12:.6e} {vdd:g}", f"{t + 0.495e-9:.6e} {vdd:g}",
                f"{t + 0.505e-9:.6e} 0"]
        k += 1
    lines = ["* Lomvar compare deck: the bench clock for the table's rows before `run`, and the "
             "select that hands the logic to ckr (benches/loopdeck.py, write_pre)", "Vpck pck 0 PWL("]
    for i in range(0, len(pts), 8):
        lines.append("+ " + " ".join(pts[i:i + 8]))
    lines += ["+ )", f"Vpsel psel 0 PWL(0 1 {t_switch:.6e} 1 {t_switch + 20e-12:.6e} 0)",
              "Bckl ckl 0 V = v(pck) * v(psel) + v(ckr) * (1 - v(psel))"]
    write(work, "loop_pre.inc", "\n".join(lines) + "\n")


def ref_pwl(vdd, t_end, shift_from, shift_s):
    """Vref: rising edges at 1 ns + k T, each from shift_from on moved shift_s earlier."""
    pts, k = [], 0
    while True:
        t = 1e-9 + k * TREF
        if t > t_end + TREF:
            break
        if t >= shift_from:
            t -= shift_s
        for tt, v in ((t, 0.0), (t + 10e-12, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + 10e-12, 0.0)):
            pts.append(f"{tt:.6e} {v:g}")
        k += 1
    lines = ["* Lomvar loop bench: the reference, 250 MHz, 10 ps edges; from "
             f"{shift_from * 1e9:.2f} ns on its edges come {shift_s * 1e12:.1f} ps earlier",
             "Vref ref 0 PWL("]
    for i in range(0, len(pts), 8):
        lines.append("+ " + " ".join(pts[i:i + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def ref_auto(vdd, t_end, shift_from):
    """Bench `loop`'s reference (benches/loop.sp, auto = 1): Vref's PWL holds the rising edges at
    1 ns + k T before shift_from and their falls, then stays low; Vrefb in series gives the edges
    from the step on as a PULSE of the same shape, idle (its delay past t_end) until the control
    block sets its delay from the first divided edge after `run`."""
    pts, k = [], 0
    while 1e-9 + k * TREF < shift_from:
        t = 1e-9 + k * TREF
        for tt, v in ((t, 0.0), (t + 10e-12, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + 10e-12, 0.0)):
            pts.append(f"{tt:.6e} {v:g}")
        k += 1
    lines = ["* Lomvar loop bench: the reference, 250 MHz, 10 ps edges; its edges from "
             f"{shift_from * 1e9:.2f} ns on come from Vrefb, placed by the control block",
             "Vref ref refb PWL("]
    for i in range(0, len(pts), 8):
        lines.append("+ " + " ".join(pts[i:i + 8]))
    lines.append("+ )")
    lines.append(f"Vrefb refb 0 PULSE(0 {vdd:g} {t_end + 10e-9:.6e} 10p 10p "
                 f"{TREF / 2 - 10e-12:.6e} {TREF:.6e})")
    return "\n".join(lines) + "\n"


CONTROL_PARAMS = ("tstep", "tstop", "tw0", "flr", "auto", "trun", "start_s", "tref1x", "tlim", "tlk", "tafter")


def write_params(work, p):
    """loop_param.inc: .param lines, and .csparam copies of those the control block reads."""
    p = dict({"auto": 0, "trun": 0, "start_s": 0, "tref1x": 0, "tlim": 0, "pre": 0, "tlk": 0, "tafter": 0}, **p)
    lines = ["* Lomvar loop bench parameters (written by benches/loop.py)"]
    lines += [f".param {k}={v}" for k, v in p.items()]
    lines += [f".csparam {k}={{{k}}}" for k in CONTROL_PARAMS]
    lines += [".csparam vdd={vdd}", ".csparam vmid={vdd/2}"]
    write(work, "loop_param.inc", "\n".join(lines) + "\n")


def write_cosim(work):
    lib = COSIM
    write(work, "loop_cosim.inc", "* the logic, Verilated (rtl/cosim/build.sh)\n"
          f".model logic d_cosim simulation=\"{lib}\" delay=1e-12\n")


# ---------------------------------------------------------------------------------------------
# Reading what the deck wrote

def read_wrdata(path):
    """ngspice wrdata: columns time v1 time v2 ...; returns (t, [v1, v2, ...])."""
    t, cols = [], None
    if not os.path.exists(path):
        raise BenchError(f"{path}: not written")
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


def meas_values(text, names):
    out = {}
    for n in names:
        m = re.search(rf"^{n}\s*=\s*(\S+)", text, re.M)
        if not m:
            raise BenchError(f"loop log: no measured value {n}")
        out[n] = float(m.group(1))
    return out


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def value_at(t, v, tx):
    i = bisect.bisect_left(t, tx)
    return v[min(i, len(v) - 1)]


def edge_tool(datfile, t_from, t_to, prefix, threshold, ideal):
    """The C++ edge tool over [t_from, t_to]; `ideal`: the ideal clock's period in ps, or 'mean'."""
    exe = os.path.join(ROOT, "build", "tools", "edges", "edges")
    if not os.access(exe, os.X_OK):
        raise BenchError(f"no edge tool {exe}: build the tools first (make tools)")
    p = subprocess.run([exe, "--column", "1", "--from", repr(t_from), "--to", repr(t_to),
                        "--threshold", repr(threshold), "--ideal-period-ps", str(ideal),
                        "--prefix", prefix, datfile], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"edge tool failed: {p.stderr.strip()}")
    figs = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", ln.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs
