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
| `loop_ref.inc` | `Vref`: 250 MHz, 10 ps edges, the phase step in its PWL | the bench |
| `loop_regs.vec` | the register writes (d_source rows) | the bench, from the register table |
| `loop_dco.sp` + `loop_dco_param.inc` | the DCO and OBUF at one code, open loop: the preset search, one run a code | `benches/loop_dco.sp` |
| `loop_floor.sp` + `loop_floor_param.inc`, `loop_floor_ref.inc` | the numerical floor (below) | `benches/loop_floor.sp` |

The register addresses live in one table (`ADDR` in `benches/loopdeck.py`, with `REGMAP`
naming the map the cosim library speaks: the first cut's, or the interface contract's). The bench
refuses to run when the library's registers and `REGMAP` disagree (it looks for the table select in
the library's Verilated registers), and every register write except CTRL is read back at the end of
its slot. A write is left out when it would write the reset value.

## Log checks (design review L3, L4)

Every ngspice log is read for errors, aborts, "timestep too small", a singular matrix (a FinFET with
three nodes shows as "singular matrix: check node <instance>#e", tried on a three-node instance) and
any warning not on the list in `benches/loopdeck.py`. The list has one entry: the kit's BSIM-CMG
cards carry `version`, `coremod`, `capmod` and `nseg`, which the OSDI model does not take ("Model
issue on line N", one a card); a refused parameter outside those four fails too. Before a run, every
FinFET card of the included leaves is checked for four nodes. The bridges' and d_cosim's delays are
written as 1 ps.

## Deterministic jitter and its floor (design review L1)

Over the last 32 reference cycles at the run's own step (`--steps`, 50 a DCO cycle, tmax = 4 ps at
5 GHz), the edge tool gives period rms, cycle-to-cycle rms, period peak-to-peak, and the TIE
(peak-to-peak and rms) against the ideal clock at the reference's rate / N (200 ps), placed on the
window's mean phase, with no fit (`edges --ideal-period-ps`).

The floor is the same DCO and OBUF, open loop at the preset code, at the same tmax, over 32
reference cycles after 3 ns of start: `benches/loop_floor.sp`, a deck of its own. Two ways were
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

Not tried, with the reason: `trytocompact` (lossy lines only; none here); `maxord` (gear only;
the plan holds trap); `chgtol`, `itl4` (step-size and iteration limits: the step is tmax-bound, see
above); `interp` (output only).

Chosen: `.options method=trap klu`; 50 steps a DCO cycle; 52 reference cycles after the `run`
write (the first-cut run of 60 cycles had |e| <= 2 from about cycle 18 and within 1 LSB over its last
32, so the window of cycles 20-52 lies after the settling); the floor in a deck of its own.

## Compare mode

`python3 benches/loop.py --compare --state STATE --out DIR` runs the same deck at N = 19 from the
state's codes (no floor copy), writes RATIO <- 20 `step_cycles` reference cycles after `run`, and
runs `--after-cycles` (40) reference cycles past it. The first divided edge's phase is placed from
nominal delays (the ckr edge that takes `run` 2.9 ns after its row, the divider's first edge N + 1
DCO cycles later); the bench prints the phase it got (`start_phase_ps`). With the first cut's logic
there is no code table: the step writes RATIO, then the coarse code and gains of N = 20, and the
integrator keeps its fine code.
