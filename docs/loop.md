# The whole-loop bench: decks, run length and solver options

The bench `loop` (and the transistor half of `compare`) is the plain deck `benches/loop.sp`
(design review L5). `benches/loop.py` writes only the small files it includes, copies the deck
as it stands into the run folder and runs it there; `cd DIR && ngspice -b loop.sp` reruns it.

| file in the run folder | what | written from |
|---|---|---|
| `loop.sp` | the deck: analog top, logic through d_cosim, bridges, supplies, `.control` | `benches/loop.sp`, copied |
| `loop_paths.inc` | the corner's header, the leaf netlist (signoff's), the levels, `benches/loop_code.sp` | the corner |
| `loop_cosim.inc` | the logic's `d_cosim` `.model` (the library's path) | `build/rtl/cosim` |
| `loop_param.inc` | `.param` tstep tstop tw0 flr flr_coarse flr_fine ratio_n, `.csparam` for the control block | the bench |
| `loop_ref.inc` | `Vref` (PWL) and `Vrefb` (PULSE) in series: 250 MHz, 10 ps edges; the step's edges from `Vrefb`, placed by the control block (compare mode: one PWL with the step in it) | the bench |
| `loop_regs.vec` | the register writes (d_source rows) | the bench, from the register table |
| `loop_dco.sp` + `loop_dco_param.inc` | the DCO and OBUF at one code, open loop, vreg from an ideal source at `{vref}` (the search: each run stops at the 7th rise of ph0, section "The preset search's runs") or from the regulator itself (`reg = 1`, one run to the 16th rise after 10 ns at the chosen integer code: f(regulated) / f(ideal) sets the fine preset's fraction) | `benches/loop_dco.sp` |
| `loop_floor.sp` + `loop_floor_param.inc`, `loop_floor_ref.inc` | the numerical floor (below) | `benches/loop_floor.sp` |
| `loop_ic.inc` | the regulator's `.ic` lines for the uic start (below) | `LDO_IC` in `benches/loopdeck.py` |
| `loop_guard.inc` | the step guard: breakpoints over the start and after each edge of the TDC's flop clock (below) | `GUARD_*` in `benches/loopdeck.py` |

The register addresses live in one table (`ADDR` in `benches/loopdeck.py`, with `REGMAP`
naming the map the cosim library speaks: the first cut's, or the interface contract's). The bench
refuses to run when the library's registers and `REGMAP` disagree (it looks for the table select in
the library's Verilated registers), and every register write except CTRL is read back at the end of
its slot. A write is left out when it would write the reset value.

## The start (row lock)

Row `lock` asks the loop at N = 20 to lock from preset codes with a phase error that saturates
the TDC. The bench checks its own start: the first fresh TDC error must be -8 or +8 and the first
divided edge at least 1.5 spans (16 x 7.0 ps x 1.5 = 168 ps) from its reference edge; otherwise
`start_saturated` = 0 and `locked` = 0.

How the start is made now (2026-12-22; docs/failures.md 91). The divider starts on the ckr edge
that takes the `run` write, and its first edge comes N + 1 DCO cycles later; how long that takes
depends on the corner and the wire load (the retimer, the divider). So the deck measures it in its
own run: the control block of `benches/loop.sp` stops the transient (`stop when time > trun when
v(div) > vdd / 2`; the divided clock is held low until its first edge) at the first divided edge
after `run`, reads its crossing of vdd / 2, sets the delay of `Vrefb` and resumes. The reference is
two sources in series: `Vref`'s PWL holds the edges before 7 ns after `run` and then stays low;
`Vrefb`, a PULSE of the same shape (10 ps edges, 250 MHz), idle until then, gives every edge from
the step on, its first rising edge crossing vdd / 2 `--start-ps` = 350 ps after the divided edge.
`start_step_ps` is how far that edge moved against the unmoved grid (the first reference edge at
or after 7 ns past `run`), `start_miss_ps` the edge less the one asked. A move outside +-1.5 ns (the
reference's waveform would no longer be whole) or no divided edge within 10.5 ns of `run` stops
the deck at the pause, and the bench fails with the reason. The delay passes through `alter` as
text with six significant digits, 0.05 ps at 40 ns. Until 2026-12-22 a short first run of the same
deck (`prerun/`, 43 ns) gave the edge and the full run followed: 14.5 minutes of CI's critical
path in run R-4.

Since the compare deck's bench clock (2026-12-22, design review Q1; Compare mode below) the presets
go in the same way: four to six rows on the 1 GHz bench clock from 5.5 ns, the hand-over to ckr at
14.9 ns and `run` in the slot from 13.5 ns (it was 32.5 ns), taken at ckr's rise near 15.6 ns, the
same phase against the reference as before. Run L-3 (`benches/loop.py --cycles 9` on R-5's tt
header, 2026-12-22, development session; a start check: 9 cycles cannot hold the 32-cycle window,
so the bench stopped on its window check after the deck): every preset read back, the deck paused
at the first divided edge 6.32 ns after `run` and moved the reference 835.95 ps earlier (L-2:
857.6 ps), the edge landed -350.0 ps from its reference edge as asked, and the first six fresh
errors were -8. L-3b, the same with the FinFET precharge switch (design review Q4): the same pause
and move to 0.01 ps, the same errors, vreg 619.553 mV against 619.552.

Run L-2 (`signoff sim signoff/lomvar.toml loop --corner tt`, wires = 1 and 2 side by side, the
deck's own start and the preset's fraction of docs/failures.md 90-91, commit b3729a8's bench before
its largest step became 3.9996 ps, 2026-12-22, development session, the machine at load 2-5 of 8):
the preset search gave coarse 9 / fine 22.0195 (wires = 1; f(regulated) / f(ideal) = 0.99853) and
coarse 7 / fine 47.125 (wires = 2); the deck paused at the first divided edge 7.30 / 7.15 ns after
`run` and moved the reference 857.6 / 1,007.8 ps earlier. Read from the waveforms (the bench itself
stopped on its floor deck, docs/failures.md 93): the TDC pulled in from eight or nine -8 samples,
overshot to +7 / +5, was within 2 LSB from 115 / 119 ns (83 / 87 ns after `run`) and at 0 or 1
from 123 / 139 ns; the lock flag rose 142.3 / 146.1 ns after `run` and held, no fault; the mean
period over the last 32 cycles 199.990 ps (0.005 %); power 0.567 / 0.581 mW from the deck's
`.meas` lines (vreg 619.55 / 619.54 mV). The loop deck took about 75 minutes for its 264.5 ns
(about 17 s a simulated ns). Against R-4 (the integer preset, one fine LSB slow): the error then
sat at +4 / +5 on the loop's slow tail and the lock flag never rose at wires = 1.

Why 350 ps: past 1.5 spans at the stages the corners give, 245 ps at 10.2 ps (tt, wires = 2) and
261 ps at 10.86 ps (ss, wires = 1), twice the 168 ps that the bench checks; at ss with doubled
wires (16.1 ps from the TDC lines, no transfer yet) it is 1.36 spans, 2.7 times the 8 stages
(129 ps) where the TDC saturates. Inside the reference's low half period (2,000 ps): an edge
there reads e = -8 (q0 = 0); one more than 2 ns early would come in the previous reference's
high half and read late. Not larger: by the design gains the saturated TDC pulls the phase in by about 48 ps a
reference cycle (4 Kp at |e| = 8), so each 100 ps more delays the settling by 2-3 cycles, and the
58-cycle run's window starts at cycle 26.

What failed before (run W-1, the clean-clone CI of both wire loads): the step was a fixed 1,050 ps placed
from nominal delays (the ckr edge 3.09 ns after the `run` row, then N + 1 DCO cycles); at
wires = 2 the slower divider and retimer left the first divided edge only 155.5 ps early, under
the 168 ps check, and the row failed on the bench's start while the loop itself locked.

Test of the start (`python3 benches/loop.py --cycles 3`, tt headers at wires = 1 and 2, the
preset codes coarse 8 / fine 17 and coarse 6 / fine 38, 2026-12-21, development session): the
prerun put the first divided edge 7.2248 / 7.2995 ns after `run`, 1,275.2 / 1,200.5 ps before
the reference edge (so the old 1,050 ps step would have left it 225 / 150.5 ps early). At wires
= 2 the full run's first divided edge came at the prerun's time to 1e-4 ps, and 355.0 ps before
its reference edge: 5 ps more than asked, the reference's 10 ps ramp crossing vdd / 2 5 ps after
its PWL corner. The bench now places the step from the crossing. Each prerun took 653-699 s of
wall time (43 ns simulated, two runs side by side, the machine at load 5-6 of 8).

Run L-1 (`signoff sim signoff/lomvar.toml loop --corner tt -j 1`, at wires = 1 and, with
`-D wires=2`, at wires = 2, side by side, the start step measured in the run, 2026-12-21,
development session; the machine at load 4-6 of 8):

| figure | wires = 1 | wires = 2 | W-1 (fixed 1,050 ps step) w1 / w2 |
|---|---|---|---|
| prerun: first divided edge after `run` / the step | 7.2248 ns / 930.2 ps | 7.2995 ns / 855.5 ps | - |
| start_phase_ps / start_miss_ps / start_err_lsb | -350.0 / 0.0 / -8 | -350.0 / 0.0 / -8 | -230 / -155.5 (first error -8) |
| locked / lock_ns | 1 / 130.21 | 1 / 142.29 | 1 / 142.1; lock flag at 114 ns (row failed on its start) |
| e_max_abs_lsb / period_err_pct | 2 / 0.0054 | 1 / 0.0045 | w2: within 1 LSB / 0.0046 |
| power_mw (DCO / TDC / div / retime / OBUF, uW) | 0.1767 (69.22 / 5.22 / 14.26 / 5.84 / 82.15) | 0.1907 (72.14 / 7.16 / 20.88 / 6.95 / 83.55) | 0.1767 / 0.1907 |
| period rms / c2c rms / pp / TIE pp / TIE rms (ps) | 0.150 / 0.207 / 1.852 / 12.41 / 2.86 | 0.205 / 0.235 / 1.799 / 10.74 / 2.07 | - |
| floor: the same five (ps) | 0.009 / 0.010 / 0.088 / 1.07 / 0.27 | 0.023 / 0.031 / 0.230 / 1.38 / 0.39 | - |
| prerun_wall_s / sim_wall_s (prerun included) | 649 / 5,267 | 611 / 5,018 | - / 3,423 / 3,142 |

Read from the waveforms at wires = 2 (loop.dat, one line a reference cycle): the first nine fresh
samples read -8 while the output period sits at 202.3 ps (the proportional path at 4 Kp: the
divided edge comes 46 ps later each cycle), the error crosses zero 47 ns after `run`, overshoots
to +3 (37 ps) for six cycles while the integrator unwinds, is within 2 LSB from 80 ns and within
1 LSB from 92 ns; the lock flag rises at 142 ns and holds, with no fault. Locked, the period
alternates 199.91 / 199.96 / 200.16 ps (the fine code's dither) about a mean of 199.99 ps, and
the TDC reads 0 or 1. The larger start (350 ps against W-1's 155.5 ps) and the overshoot put the
lock flag 28 ns later than W-1's at wires = 2; the 32-cycle window (from 100 ns) holds |e| <= 1.
At wires = 1: eight samples at -8 (period 202.4-202.6 ps), zero crossed at 44 ns, an overshoot
to +8 (53 ps) at 52-60 ns, within 2 LSB from 68 ns, the lock flag at 130 ns; the window holds
|e| = 2 at 108-116 ns, at the row's limit, then 1 or 0. Both runs took 84-88 minutes, over the
plan's 45 (rows budget) and near the configuration's 90-minute time-out at this load (about 15-17
s a simulated ns); the prerun adds about 11 minutes of it.

## The regulator's issue (2026-12-21): the regulator in the deck, the step guard, speed

**The regulator.** `spice/lomvar.sp` ends its ports with `vref vss` and holds `Xldo vdco vref vreg
vss ldo`: vdco feeds the regulator, whose vreg runs the DCO and the output buffer's first stage.
The deck drives the port from `Vlref vlref 0 {vref}` (the corner's parameter; the net is not named
`vref`, which is a parameter, docs/failures.md 1, and `Vref` is the 250 MHz reference clock).
`loop_ic.inc` starts the regulator settled under `uic`, from the table `LDO_IC` in
`benches/loopdeck.py`, as the regulator's designer gives them (spice/ldo.sp's header):
`.ic v(xtop.vreg)={vref}`, `.ic v(xtop.xldo.vf)={vref}` (the vref filter's node),
`.ic v(xtop.xldo.npor)={vdd}` (the one-shot open). `power_mw` sums every supply the deck holds:
vdco (regulator, DCO, the output buffer's first stage), vtdc, vdiv, vret, vbuf at vdd and the
reference input at vref (`power_lref_uw`); `vreg_mv` and `vreg_err_mv` give vreg's mean over the
window and its distance from vref. The DCO-only decks (`loop_dco.sp`, the preset codes;
`loop_floor.sp`, the floor; the open-loop copy `flr = 1`) take vreg from an ideal source at `{vref}`
on the new DCO and OBUF ports; `loop_code.sp`'s code stays at the logic's level (vdd), which the
DCO's drivers take to vreg. The configuration's `loop` and `compare` benches must list the cell
`ldo`: their netlist holds only the cells they name.

**The step guard (design review N6; docs/failures.md 53 and 60, third recorded attempt).** At ff
the whole deck aborted under trap on each divided edge: its 16 sense-amplifier flops resolve
inside one 4 ps step, which trap's truncation test never shortens. The guard cuts trap's step only
where they move: `loop_guard.inc` reads the TDC's clock-buffer input (`xtop.xtdc.r8`, about 10 ps
ahead of the flops' clock) with an `adc_bridge`, runs each of its edges down a chain of 2 ps
`d_buffer`s, and gives every buffer output to a `dac_bridge`: each output edge is a breakpoint, so
over 40 ps after each edge of the clock the step is 0.2-0.8 ps (after a breakpoint ngspice restarts
at a tenth of the gap, first order, and doubles). Both edges: the rise fires the flops, the fall
precharges them. The same breakpoints cover 40 ps after each rise of ckr (the logic's outputs
switch together there; run C-4 below). A dummy PWL source with a corner every 1 ps covers the uic start's first 200 ps
(the abort at 58 ps). The windows come from the deck's own edges, so they hold at any ratio,
corner, wire load and phase, whatever the divided edge does during a start or a relock; trap is
kept everywhere, as are reltol and the rest. The largest step is now `min(DCO cycle / --steps,
4 ps)` (`TMAX_S` in `benches/loop.py`): by the DCO's cycle alone it would be 8 ps at N = 10, twice
the step at which the TDC's lines and flops ran in the loop at N = 20. The supply-ramp second start
of docs/failures.md 53 is removed (with the regulator's `.ic` start it would have started vreg
above a supply at 0 V).

Tests of the guard on the TDC alone (spice/tdc.sp at ff, the compare bench's ff header of run R-3,
trap at 4 ps, uic, start and stop 1 ns apart with the stop's phase swept over +-80 ps, 30 ns: 30
rises and 30 falls of the clock; the guard's breakpoints from `benches/loopdeck.py`; development
session, 2026-12-21, the machine at load 6-20 of 8):

| run | guard | result | time points / wall |
|---|---|---|---|
| T-1 | none | "singular matrix", then "timestep too small" at 1.332 ns, the clock's second rise | - |
| T-2 | 1 ps over 60 ps, on the flops' clock's rise only | through the rises; "timestep too small" at 2.865 ns, the clock's fall (precharge) | - |
| T-3 | 1 ps over 60 ps, both edges, from the clock buffer's input | ran through | 24,584 / 411 s |
| T-4 | 2 ps over 60 ps, both edges | ran through | 16,011 / 326 s |
| T-5 | 2 ps over 40 ps, both edges (chosen) | ran through | 13,557 / 282 s |
| T-6 | 4 ps over 40 ps, both edges | no abort up to 22.3 ns, where it was stopped to free the slot | - |

At 4 ps alone the 30 ns hold 7,500 points; T-5's windows add about 100 points each, a tenth of a
reference cycle's 1,000 for each of the loop's three windows a cycle (two of the TDC's clock, one
of ckr).

Whole-deck runs (the stand-in regulator below unless said; `benches/loop.py --setup-only`, then
`ngspice -b loop.sp` in the folder; development session, 2026-12-21):

- **C-1** (ff, compare deck: the state file of run R-3's ff compare, `--after-cycles 6`, to
  101.5 ns; the first guard, 1 ps over 60 ps on the flops' clock's rise only, and the 1 ps start):
  ran through, no abort. The plain uic start passed 58 ps; the six divided edges after `run` (75.65,
  79.63, 83.62, 87.62, 91.61, 95.58 ns, the first where run CMP aborted at 75.8 ns) and their falls
  all passed, as did the RATIO write at 77.5 ns (the output rose from 4.75 to 4.99 GHz after it).
  The state's codes are the old DCO's, so the loop started 156 ps early and had not relocked by
  101.5 ns (not a test of the relock). 32,599 points: 294 a ns before `run`, 353 after it. Wall
  2,261 s (22 s a ns; the machine at load 6-20). Five cosim notes, leads up to 2.12 ps, each at a
  register write's data change.
- **C-4** (ff, the same compare deck with the chosen TDC guard, both edges, 2 ps over 40 ps, to
  117.5 ns): passed the start; aborted at 71.4934 ns ("timestep too small", cause unrecorded), 16 ps
  after the ckr edge that took `run` (ckr crossed mid-rail at about 71.477 ns): there the logic's
  outputs switch together (the DCO's code from its reset value to row 19's, the divider's hold and
  ratio), over their 10 ps bridges, and the DCO's 70 drivers, its banks and the divider follow, at
  ff inside a 4 ps step (the last accepted steps: 0.27-2.1 ps, then 4, 4, abort). C-1 had passed
  the same edge on another time grid: the margin there is thin, not absent. 22,195 points, wall
  1,482 s. Fix: the guard's 2 ps breakpoints also over 40 ps after each rise of ckr (`GUARD_CKR`).
- **C-4b** (ff, C-4 with the ckr windows, on the DCO of 22:36 with the fine bits' one-inverter
  drivers `dco_fdrv` and the regulator itself, spice/ldo.sp; to 80 ns): ran through, no abort, no
  warning outside the list: the uic start, the ckr edge that took `run` (71.53 ns, where C-4
  aborted), the first divided edge after `run` (76.06 ns) and its fall, and the ckr edges at 75.62
  and 78.35 ns (the second takes the RATIO write). On this DCO the state's old codes run at
  4.39 GHz, so only one divided edge came by 80 ns. vreg 0.62542-0.62566 V (vref 0.626), vdco
  drawing 785 uA. 27,113 points, wall 1,442 s beside C-6 and C-7. Cosim leads 0.75 and 1.81 ps.
  Not run: the whole compare bench at ff (the model's state on this DCO, 40 cycles after the
  step); N6 stays open until it is.
- **C-2** (tt, the loop bench's prerun deck: presets, register writes, `run` at 32.5 ns, to 43 ns;
  the first guard): started cleanly; vreg 0.6195-0.6200 V (stand-in); the output at 2.4985 GHz on
  the reset codes, 4.9982 GHz over 33-39 ns against the preset's 4.9989 GHz (coarse 9, fine 22,
  measured by `loop_dco.sp` at vreg = vref: band 4.776-5.134 GHz, K_fine 5.83 MHz a LSB); the first
  divided edge 7.2046 ns after `run`, 1,300.4 ps before its reference edge (R-3 at wires = 1:
  7.2248 ns, 1,275.2 ps). 13,149 points (R-3's prerun 11,960). Wall 803 s.
- **C-5** (tt, the same prerun deck with the regulator itself, spice/ldo.sp as of 21:52, and the
  chosen guard): started cleanly, no abort, no warning outside the list. vreg started at 0.62000 V
  from its `.ic` and sat 0.31 mV under vref from 10 ns on (0.61969-0.61974 V: the regulator's drop
  at the DCO's load); the output at 2.4969 GHz on the reset codes and 4.9946 GHz over 33-39 ns,
  0.086 % under the preset's 4.9989 GHz measured at vreg = vref (vreg 0.05 % low, at the ring's
  1.6 % a % of supply: the loop trims it). The first divided edge 7.2295 ns after `run`,
  1,275.5 ps before its reference edge. vdco drew 641.5 uA over the window after `run` (the regulator's quiescent current
  is about 550 uA: the regulator draws more than the DCO), the reference input 10 pA. 13,086
  points. Wall 737 s beside C-4 (load 18-20); CPU time below. Cosim leads 0.65 and 2.41 ps, at two
  register writes' data changes.
- **C-3** (tt, run R-3's own prerun folder, the DCO before the regulator, rerun as it stands
  for the time a ns): 11,960 points, as in R-3. Wall 719 s (load 18-20).

Other decks run: `loop_dco.sp` (the preset search of C-2, eleven runs at vreg = vref: 6 min wall at
load 6-15, about 33 s a run against 17 s in R-3), `loop_floor.sp` (3 ns at coarse 9 / fine 22:
4.9979 GHz; 15 s) and the loop deck with its open-loop copy (`flr = 1`, 0.3 ns: it parses and
writes `loop_floor.dat`).

The stand-in (test runs only, never in the repository): vreg from a 1 S transconductor fed from
vdd towards the vref filter's node, 10 pF on vreg, with the draft regulator's one-shot and filter
nodes so that the `.ic` lines find them; its current comes from vdco, so the power sum holds.

**Speed.** The deck holds 1,269 FinFETs (the DCO 497 with its 70 drivers, the regulator 11, the
TDC 488, the divider 211, RETIME 54, OBUF 8) against 978 before. The machine was loaded to 18-20
processes on 8 cores, so wall time says little; CPU time of C-3 (before) and C-5 (after), run side
by side over the same prerun deck:

| span | C-3: before (s CPU a simulated ns) | C-5: after | after / before |
|---|---|---|---|
| 17-42 ns (reset codes, presets, `run` at 32.5 ns) | 14.8 | 14.6 | 0.99 |
| 17-32 ns (the DCO running, the loop not started) | 14.1 | 12.8 | 0.91 |
| 32-42 ns (the loop started, one divided edge) | 15.8 | 17.4 | 1.10 |
| the whole 43 ns, parse and uic start included | 13.6 | 15.9 | 1.16 |

Under this load the CPU figures carry about +-10 %: the 30 % more devices did not show as 30 % more
time (a step's cost is not only the devices'). The guard's cost, measured alone: C-6 and C-7 ran
the same prerun deck to 52 ns (tt, the regulator itself, the DCO of 22:36: 1,143 FinFETs, its fine
bits now through one-inverter drivers; the presets of C-2 now give 4.494 GHz, not measured again),
C-6 with no guard, C-7 with the whole guard (start, both TDC clock edges, ckr), side by side with
C-4b (load 18-20):

| | C-6, no guard | C-7, the guard |
|---|---|---|
| time points: 0-32.5 / 32.5-39.6 / 39.6-52 ns (a ns) | 272 / 279 / 276 | 332 / 289 / 343 |
| time points, whole run | 14,231 | 17,099 (+20 %) |
| wall / CPU, whole run | 754 s / about 750 s | 761 s / about 750 s |
| CPU a simulated ns, 40-50 ns (the loop running) | 14.6 s | 13.2 s |
| divided edges at 40.28, 44.71, 49.16 ns | - | 0.8, 0.6, 0.6 ps later |
| output frequency over 40-52 ns | 4.49428 GHz | 4.49436 GHz |

The guard's 20 % more points cost no measurable time (within the load's noise): its short steps
converge in fewer Newton iterations than the 4 ps steps they replace. It moves the edges by under
1 ps against the plain grid (another grid, as the floor copy's 0.38 ps in the options table
below). Run R-3's loop bench took 81 minutes (preset search about 3, prerun 11, the loop deck 62,
floor deck 4; 14.1-15.6 s a simulated ns of wall time); with the new DCO and regulator about 0-16 %
more a simulated ns by the CPU figures above, so about 81-95 minutes, against CI's 120 and the
bench's time-out of 115: not measured as a whole run here.
Measured in run R-5 (the clean-clone CI of commit 76356e4, 2026-12-22, both sign-off runs side by
side at 4 + 4 jobs, without the prerun): the loop bench took 69.1 / 72.8 minutes at wires = 1 / 2,
the loop deck's 264.5 ns 4,145 / 4,370 s of it (15.7 / 16.5 s a simulated ns), with the floor deck's
570 s beside it; the lock flag rose 142.3 / 146.1 ns after `run`, as in run L-2.

Where the bench's work could be cut, soundly (written 2026-12-21): the prerun repeated the full
run's first 39.5 ns exactly, only to place the reference's step from the corner's own first
divided edge. Built on 2026-12-22 (the start above, docs/failures.md 91): one run pauses at that
edge (`stop when`), sets the delay of a PULSE source in series with the reference's PWL (`alter`,
one number instead of the PWL's 500 points, whose text form would carry six significant digits a
point) and resumes; the search's DCO runs stopped at 3.5 ns then (since the preset search's fix
below, each run stops at the rise it reads). A toy deck (2026-12-22, development
session) gave the moved edge where asked and the same time points after the resume; a resume
must follow `delete all`, or the still-true stop condition pauses the run again at once.

## The preset search's runs (design review Q10)

The bench's preset search (`preset_codes` in `benches/loopdeck.py`, the deck `benches/loop_dco.sp`
at one code a run) bisects the coarse code at fine 32, then reads the chosen band's fine curve
(fine 0, 16, 32, 48, 63, then the two integer codes around the target) at an ideal vref, and runs
the regulator itself once at the lower of those two codes for f(regulated) / f(ideal). Each
search run reads the 3rd to the 7th rise of ph0, the regulated run the 1st to the 16th after
10 ns.

What failed: the runs had fixed lengths, 3.5 ns for the search and 14 ns for the regulated run,
set at tt for N = 20. The 7th rise comes 6.3-7.0 periods in (coarse 31 at tt: 2.55 GHz, the 7th
rise at 2.68 ns), so 3.5 ns held it only above about 1.8-2.0 GHz: at tt the N = 10 search's second
probe (coarse 47, 1.87 GHz, the 7th rise at 3.77 ns) stopped the bench on a failed measure (run
PS-0 below), and at ss every search's first probe (coarse 31, 1.71 GHz; 1.56 GHz with doubled
wires) would have. The regulated run's 16 rises after 10 ns need 15-16 periods in its 4 ns: at
N <= 15 (3.75 GHz and under) 15 periods alone take 4 ns, so every such search would have
stopped there at any corner.

The fix: each run stops at the rise it reads. The deck's control block pauses at the first low
point of ph0 after tda, then at each crossing of vdd / 2 (`stop when`, `delete all`, `resume`),
counts the rises, and stays paused at the kb-th; the measures read the waveform up to there, so
the run is as long as its rises at any code, ratio, corner and wire load, and no longer. A time
in a stop condition is also a breakpoint, so the search's runs (tda = 0) name none. The run's
tstop only bounds it: for the search kb + 2 periods at 0.5 GHz (18 ns), under the DCO's slowest
code anywhere (f(63, 63) = 0.80 GHz at ss with doubled wires, docs/dco.md); for the regulated run
10 ns and 17 periods at 0.8 of the frequency it expects, that code's at the ideal vref (the
regulated one is 0.1-0.3 % under it at every corner below). A ring that has not given its rises by
then ends the run and the bench fails on the measure. The same deck at coarse 9 / fine 32 (tt)
gave the same crossing times to the printed 7 digits as the 3.5 ns run; the regulated run at
coarse 9 / fine 23 moved its 16th rise by 0.01 ps, the 7th digit (its stop condition's time adds
a breakpoint at 10 ns). The frequency now comes from one trig/targ measure of the interval (7
significant digits), not from the echoed crossing times (6 each): at 13 ns that rounding moved the
regulated frequency by up to 3.3e-5, 0.024 fine LSB at 5 GHz, which is why run PS-1's fine preset,
22.0430, differs from L-2's 22.0195 at the same codes.

Runs PS-1..PS-10 (`python3 benches/loop.py --setup-only --n N --out DIR`, commit 26cd3db's code, with
signoff's header of each corner at wires = 1, made by `signoff sim signoff/lomvar.toml retime
--corner C`, in $SIGNOFF_HEADER and the leaf cells from spice/; PS-10 the ss header with wires = 2;
2026-12-22, development session, one search at a time, the machine at load 7-10 of 8 from the
other sessions). Fine is the FINE register's preset with its 8 fractional bits; the band is the chosen
coarse code from fine 0 to fine 63 at the ideal vref; "through the regulator" is the integer code
the regulated run measured and its frequency. The preset's own frequency is the target by
construction (on the fine curve, scaled by the regulated ratio); no run simulates the fractional
code, which the loop's sigma-delta dithers. Simulated: the sum of the runs' ends.

| run | corner | N | coarse | fine | band (GHz) | K_fine (MHz/LSB) | through the regulator: code, GHz | f(reg) / f(ideal) | DCO runs | simulated (ns) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PS-1 | tt | 20 | 9 | 22.0430 | 4.7442-5.1735 | 7.05 | 23, 4.99317 | 0.99856 | 13 | 31.3 | 83.8 |
| PS-2 | tt | 15 | 17 | 21.0508 | 3.5857-3.8530 | 4.33 | 22, 3.74583 | 0.99863 | 13 | 36.4 | 91.8 |
| PS-3 | tt | 10 | 32 | 27.3828 | 2.4342-2.5608 | 2.05 | 29, 2.49676 | 0.99871 | 13 | 51.0 | 131.1 |
| PS-4 | ss | 20 | 3 | 32.2383 | 4.7406-5.3580 | 9.28 | 33, 4.99278 | 0.99703 | 13 | 32.6 | 103.6 |
| PS-5 | ss | 15 | 8 | 42.2266 | 3.6436-4.0372 | 5.95 | 44, 3.74000 | 0.99736 | 13 | 37.7 | 111.7 |
| PS-6 | ss | 10 | 18 | 34.9375 | 2.4302-2.6117 | 2.79 | 37, 2.49421 | 0.99749 | 13 | 48.2 | 130.1 |
| PS-7 | ff | 20 | 19 | 19.6016 | 4.7840-5.1214 | 5.54 | 20, 4.99772 | 0.99903 | 13 | 31.2 | 111.7 |
| PS-8 | ff | 15 | 31 | 30.2305 | 3.6500-3.8607 | 3.43 | 31, 3.74742 | 0.99907 | 12 | 34.5 | 119.8 |
| PS-9 | ff | 10 | 55 | 39.1367 | 2.4660-2.5657 | 1.55 | 40, 2.49865 | 0.99912 | 13 | 50.1 | 167.3 |
| PS-10 | ss, wires = 2 | 10 | 16 | 32.0195 | 2.4221-2.6072 | 2.80 | 34, 2.49435 | 0.99735 | 13 | 48.7 | 149.8 |

In every run the fine preset lies under the two integer codes whose slope sets it, by 0.4-2.1
LSB (PS-6: 34.94 against codes 37-38): the codes are chosen around the target at the ideal vref,
and the regulated ratio then asks for a faster code, so the fraction is extrapolated on their
slope, as `preset_codes` did before (L-2: 22.02 against 23-24). The slowest probe in these runs was
ss with doubled wires at coarse 31, 1.56 GHz, its 7th rise at 4.06 ns; the regulated runs ended
at 13.1-16.4 ns. Run PS-0 (the bench of commit d201796, tt from its stand-alone header, N = 10,
15 s): stopped on `meas tran tb ... failed` at coarse 47, the failure above.

Speed at N = 20, tt, one run after the other at the same load (load 7-10 of 8, 2026-12-22,
signoff's tt header): run PP-1, the bench of commit d201796 (12 runs of 3.5 ns and one of 14 ns, 56 ns
simulated), 209 s, coarse 9 / fine 22.0195; run PP-2, this bench (31.3 ns simulated), 121 s,
coarse 9 / fine 22.0430. Run PP-0, the old bench alone at load 1.5-2.5 (tt from its stand-alone
header, the same header text), took 144.5 s for the same codes as PP-1.

## Log checks (design review L3, L4)

Every ngspice log is read for errors, aborts, "timestep too small", a singular matrix (a FinFET with
three nodes shows as "singular matrix: check node <instance>#e", tried on a three-node instance) and
any warning not on the list in `benches/loopdeck.py`. The list has one entry: the kit's BSIM-CMG
cards carry `version`, `coremod`, `capmod` and `nseg`, which the OSDI model does not take ("Model
issue on line N", one a card); a refused parameter outside those four fails too. Before a run, every
FinFET card of the included leaves is checked for four nodes. The bridges' and d_cosim's delays are
written as 1 ps.

d_cosim notes "XSPICE time is behind vtime" when ngspice cuts back a step that the logic had
already been run to (the Verilated logic cannot step back), so the logic leads the analog time by
the difference. Every note seen so far came at a register write's data change, about 3 ns before
the ckr edge that takes it: 0-5 a run and up to 2.34 ps in run R-3's loop and compare decks (before
the step guard), up to 0.90 ps in C-2 and 2.12 ps in C-1 below. The bench now prints their number
and the largest lead (`cosim_leads`, `cosim_lead_ps_max`) and fails at a lead of 4 ps or more, the
deck's largest step.

## Deterministic jitter and its floor (design review L1)

Over the last 32 reference cycles at the run's own step (`--steps`, 50 a DCO cycle, tmax = 4 ps at
5 GHz), the edge tool gives period rms, cycle-to-cycle rms, period peak-to-peak, and the TIE
(peak-to-peak and rms) against the ideal clock at the reference's rate / N (200 ps), placed on the
window's mean phase, with no fit (`edges --ideal-period-ps`).

The floor is the same DCO and OBUF, open loop at the preset code, at the same tmax, over 32
reference cycles after 3 ns of start: `benches/loop_floor.sp`, a deck of its own. It needs
only the preset code and the step, so since 2026-12-22 it runs beside the loop deck (a second
single-threaded ngspice for its 5 minutes), not after it: the same core-minutes, five fewer on
CI's longest path. Two ways were
measured on 15 ns runs of the whole loop deck (tt, development session, 2026-12-20, the machine
loaded to 7-8 of 8 cores by other sessions):

| floor | extra wall time | floor over 5-15 ns: period rms / c2c rms / pp / TIE pp (ps) |
|---|---|---|
| open-loop copy inside the loop deck (`--floor-in-deck`, `.param flr=1`) | +93 s a 15 ns (+49 %): over a whole run about 25 min | 0.088 / 0.154 / 0.333 / 0.236 |
| its own deck (`loop_floor.sp`, the bench's default) | 44 s a 15 ns alone; about 6 min for its 131 ns | 0.026 / 0.038 / 0.229 / 0.185 |

The copy inside the loop deck sees the loop's time grid, cut at every logic event and reference
edge, and its period jitter is three times that of the deck of its own: the default floor is a
lower bound of the loop run's own numerical jitter, not the floor itself. The copy inside the deck
is the right floor but costs half the loop's time again, which the 45-minute budget does not hold.
Adding the copy also moved the loop's own clk_out edges by up to 0.38 ps over 15 ns (a different
time grid), a measure of how far a deterministic figure here is from the circuit's.

## Speed (design review L2)

Known: device evaluation, not the solver, sets the time; about 1,000 BSIM-CMG devices, each
evaluated at every step. The step is bound by tmax: 4,037 time points over 15 ns at tmax = 4 ps
(3,750 at tmax alone), so options that act on the truncation-error step control can save at most the
7 % of extra points that breakpoints and events add.

Each option on the loop deck, 0-15 ns (the same point: reset, register writes, DCO running), the
open-loop copy out (`flr=0`), trap at 50 steps a cycle, reltol, abstol and trtol at their defaults.
Effects are the largest shift of a clk_out edge against the base run over the 35 edges of the run
(lock figures need the whole run; only the chosen set was run whole).

| option | wall (s) | against the base | clk_out edges against the base |
|---|---|---|---|
| base (Sparse 1.3) | 189 / 187 (second pair) | - | - |
| `.options bypass=1` | 201 | none (load) | identical, byte for byte: the OSDI BSIM-CMG is not bypassed |
| `.options vntol=1e-5` | 200 | none (load) | 0.06 ps at most |
| `.options klu` | 143 (alone), 183 side by side with the base's 187 | -2 % | 1e-4 ps |
| open-loop floor copy in (`flr=1`) | 282 | +49 % | 0.38 ps (another grid) |
| 66 steps a cycle (tmax 3.03 ps), KLU | 192 side by side with KLU at 50 steps, 160 | +20 % (5,096 points against 4,037) | 1.5 ps after 15 ns: the step, not the options, moves the edges |

Not tried, with the reason: `trytocompact` (lossy lines only; none here); `maxord` (gear only;
the plan holds trap); `chgtol`, `itl4` (step-size and iteration limits: the step is tmax-bound, see
above); `interp` (output only).

Chosen: `.options method=trap klu`; 50 steps a DCO cycle; 58 reference cycles after the `run`
write; the floor in a deck of its own.

The whole run with these options at 52 cycles (`signoff sim signoff/lomvar.toml loop --corner tt`,
2026-12-20, development session, the first cut's logic, the machine at load 5-8 of 8 cores) took
`sim_wall_s` = 3,890 s: about 140 s for the preset search (11 DCO runs), about 3,450 s for the
loop deck's 240.5 ns (14.3 s a simulated ns, rising from 12 s a ns before the loop starts to about
15 once the TDC and divider run) and 292 s for the floor deck. It did not meet the 45 minutes, and
52 cycles were too few: that run settled to |e| <= 2 only at 122.6 ns (cycle 22.5 after `run`;
the first cut's 60-cycle run had settled near cycle 18) and its lock flag rose 150.1 ns after `run`,
so the window from cycle 20 held |e| = 5 and the lock row failed. The first cut's watchdog also
raised a false missing-reference fault at 228.0 ns, 45 ns after lock, and `locked` fell: the
divided edge dithers around the reference edge at lock, and a toggle on the reference's rising
edge sampled by the divided clock then reads the same at every edge (the logic now toggles on the
falling edge, rtl/watchdog.sv). Hence 58 cycles (window from cycle 26),
at about 63 minutes at that load. The 45 minutes need about 10 s a ns, which this machine gave only
when lightly loaded (one 15 ns run: 143 s); what else would bring it there is fewer devices
evaluated at every step (the TDC's 16 sense-amplifier flops are a third of them).

Deterministic jitter read in that run (50 steps a cycle, N = 20, tt):

| window | period rms | c2c rms | period pp | TIE pp / rms against 200 ps |
|---|---|---|---|---|
| last 32 cycles (from cycle 20, still settling) | 0.249 | 0.262 | 1.874 | 34.1 / 5.82 |
| last 25 cycles (settled, `edges --from 140.5e-9`) | 0.241 | 0.283 | 1.874 | 11.1 / 2.46 |
| floor: its own deck, 32 cycles | 0.031 | 0.042 | 0.310 | 1.11 / 0.34 |

All in ps. The settled loop's figures stand 8 times over this floor in period rms (and about 3
times over the in-deck floor of the 15 ns comparison above); the TIE of the settled loop, 11 ps
peak-to-peak, is the 50-60 MHz tone the design review's L1 names.

## Compare mode

`python3 benches/loop.py --compare --state STATE --out DIR` runs the same deck at N = 19 from the
state's codes (no floor copy), writes RATIO <- 20 `step_cycles` reference cycles after `run`, and
runs `--after-cycles` (40) reference cycles past it. The first divided edge's phase is placed from
nominal delays (the ckr edge that takes `run` 2.9 ns after its row, the divider's first edge N + 1
DCO cycles later); the bench prints the phase it got (`start_phase_ps`). With the first cut's logic
there is no code table: the step writes RATIO, then the coarse code and gains of N = 20, and the
integrator keeps its fine code.

One compare run (`tests/cases/loop_compare_state_tt.txt`, the first cut's logic, tt, 2026-12-20,
development session): 208.5 ns in 2,807 s; the first divided edge came 182 ps after its reference
edge against the 20 ps asked (the ckr edge that takes `run` came 3.09 ns after its row, not the
2.9 ns first assumed; the bench now uses 3.09 ns, and the residue is up to a DCO period); `locked`
did not rise within the 40 cycles after the step (the first cut has no realigning divider restart:
the TDC error swung between +8 and -5 with a period near 40 ns), so the bench printed relock_ns = -1
and exited 1. With the contract's map the preset start needs 12 register writes (two table rows,
RATIO, CTRL), so `run` comes at 60.5 ns instead of 36.5: about 56 minutes at that load for 40 cycles
after the step.

A short run on the contract's map (a library built from the logic of 15:31, 7 cycles): every write
read back, the divider started 4.18 ns after the ckr edge that took `run`, and the TDC started
saturated (e = -8 on its first four fresh samples).

A compare run on the contract's map (the same library and state, 5 cycles after the step,
development session): all 13 writes read back, the first divided edge came -33 ps from its
reference edge (20 ps asked), and the output stayed near 4.75 GHz for about 13 ns after the RATIO
write, then rose (4.83 GHz over the cycle ending 17.5 ns after it); too short to relock, it printed
relock_ns = -1 and exited 1, as it must.

### The compare deck inside CI's minutes (design review Q1, Q9; 2026-12-22)

Until R-5 the compare deck wrote its 14 register rows on ckr, one a 4 ns slot from 17.5 ns, so
`run` came at 69.5 ns, and it ran 40 reference cycles past the step: 237.5 ns, 56 minutes at tt in
R-5 beside 21 minutes measuring the model bench's tables again. Now (`benches/loop.py --compare`,
`benches/loop.sp` with `pre = 1`):

- **The table on a bench clock.** The logic's clock reaches its bridge through node `ckl`, a
  blend of a 1 GHz bench clock `pck` and ckr under a select (`loop_pre.inc`, written by
  `benches/loopdeck.py` `write_pre`): rst_n rises at 2.5 ns, the 13 rows before `run` go in one a
  nanosecond from 5.5 ns (each read back at the end of its slot), the select hands the logic to
  ckr at 22.9 ns, where ckr is low whatever the corner's retiming delay and the bench clock's last
  rise is over, and `run` goes in on ckr in the slot from 21.5 ns (the compare deck's slot phase,
  4k + 1.5 ns). From the hand-over on v(ckl) = v(ckr) exactly. The step guard's ckr windows follow
  ckl. The whole-loop bench writes its presets the same way (`run` at 13.5 ns, hand-over at
  14.9 ns, instead of `run` at 32.5 ns).
- **A stop after the lock flag.** The control block pauses at the lock flag's first rise 4 ns after
  the RATIO write and runs `LOCK_AFTER_CYCLES` = 4 reference cycles more; a run that ends without
  the flag (an abort) says so and fails on its log. `--after-cycles` (40) bounds the run.
- **Only the step's tables** (benches/model.py `measure_step_tables`, model option `--tables step`):
  the nominal DCO table, the supply tables at the step's two bands, the TDC transfer, the divider
  and retiming delays, the regulator's DC points at the DCO's load and its vreg under the running
  ring (docs/failures.md 95). No ramp, noise, regulator-step or start-up table, and the model's own
  tasks are left to the model bench.
- Each deck prints `deck_wall_s`, `sim_span_ns` and `s_per_sim_ns` (the bench prints them as
  `compare_tr_*`).

Runs (2026-12-22, development session; `benches/loop.py --compare` on R-5's corner headers and
leaf netlists, each from the calibrated state the model gave on R-5's tables at that corner; the
machine at load 7-10 of 8 with five helpers' benches beside them):

| run | corner | span | wall | s a simulated ns | start phase (asked) | relock, transistors | model before / after the vreg fix | trajectory |
|---|---|---|---|---|---|---|---|---|
| CK-1 | tt | 41.5 ns (3 cycles past the step) | 531 s | 12.8 | -85.5 ps (-3.49) | not in the run | - | - |
| CK-2 | ss | 170.4 ns | 2,727 s | 16.0 | -108.5 ps (-0.57) | 123.98 ns | 95.98 / 123.96 ns | 2.77 / 1.23 % |
| CK-4 | tt, wires = 2 | 162.4 ns | 2,869 s | 17.7 | -58.6 ps (+2.64) | 116.14 ns | 104.14 / 112.14 ns | 0.99 / 0.69 % |
| CK-5 | tt | 170.4 ns | 3,004 s | 17.6 | -85.5 ps (-3.49) | 123.96 ns | 107.96 / 119.95 ns | 1.03 / 0.63 % |
| CK-3, CK-6, CK-7, CK-8 | ff | aborted at 44.33, 31.11, 44.33, 23.02 ns | | | | | | |

CK-1's waveforms, read before the figures: the bench clock's 13 rows read back on the bus, ckr runs
from the start at the reset codes (rising about 1 ns after each reference fall), the DCO leaves
its reset codes at 13 ns (row 20's code is written then: RATIO names row 20 until its write), vreg falls from its .ic at vref to 619.6 mV within
5 ns, the divider starts 6.3 ns after `run` and the reference's step lands at 28.5 ns. The start
phase lands within a DCO period of the one asked (the DCO's phase at the ckr edge that takes `run`
is free); the model starts from the transistors' phase (`compare_start_phase_ps`). The ff runs and
their causes: docs/failures.md 96.
