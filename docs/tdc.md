# TDC and RETIME: design note

Pre-layout, ASAP7 (BSIM-CMG through OSDI), ngspice 45. Every figure below names the run that made
it; nothing here was estimated where a run is named. Plan: architecture §1, §2 (TDC and RETIME
rows), §3 (sign chain and decode); design review R1, R2, R12.

## TDC (`spice/tdc.sp`, a level)

Ports `start stop q0 … q15 vdd vss`. `q(i) = 1` means the reference is high at tap i when the
divided edge fires; a late divided edge gives more ones (e = ones − 8 > 0, R1). Before the
reference rises every q reads 0; once its falling edge has entered the line q0 reads 0 (R2).

```
start -> tdc_sbuf -> tdc_skew -+-> a0 -> 16 x tdc_dly (line A) -> a1..a16 (+1 dummy stage)
                               +-> b0 -> 16 x tdc_dly (line B) -> b1..b16 (+1 dummy stage)
stop  -> tdc_sbuf -> 8 x tdc_dly (replica, tap-loaded) -> tdc_cbuf -> ck
flop i = tdc_saff(ck, rising tap of {a(i+1), b(i+1)}, the other) -> q(i)
```

| leaf | devices | why this size |
|---|---|---|
| `tdc_dly` | inverter, 1 fin p and n | step 7.21 ps at tt with a tap's load (table below), inside 6–9 ps with the fewest fins; 2 fins give 5.2 ps |
| `tdc_saff` | StrongARM (tail 4 fins, rvt pair 2 fins, latch and precharge 1 fin) + NAND set-reset latch | pair offset σ ≈ 20 mV ≈ 0.15 ps at the taps' differential slew; small tap load; the latch holds q through precharge until the next stop edge |
| `tdc_sbuf` | two inverters, 1 and 2 fins | the same input buffer on start and on stop: same edge, small load on the reference and the divider |
| `tdc_skew` | four 1-fin inverters to a0; from the second, one stacked 1-fin inverter to b0 | puts the clock buffer's and the flops' aperture delay ahead of the lines (zero offset); splits start into two complementary edges that leave together (s0 to a0 28 ps; b0 leads a0 by 2.7 ps, taps 1–6 by 0.2–0.8 ps; tt, plain ngspice) |
| `tdc_cbuf` | inverters of 3 and 12 fins | 16 clk pins (128 gate fins, ~7 fF); a 3-fin input loads r8 like a tap |

Why two complementary lines. Each flop compares tap k of line A with tap k of line B, so it sees
a true differential crossing near mid-rail, rising on inp and falling on inn, the same at every
tap: odd and even steps match and there are no bubbles. Two simpler first cuts failed (see
failures below): comparing a tap with its neighbour, and comparing it with a mid-rail reference.

### Sizing tables and tool

`benches/tables/tdc_dly_sweep.sp` sweeps the stage (fins 1–3, extra load 0–0.2 fF, the flops'
clock low or high) with the real `tdc_saff` loads on two complementary chains;
`python3 benches/tables/tdc_gen.py` runs it at the three locked corners (1 min in all) and writes
`benches/tables/tdc_dly_{tt,ss,ff}.csv`. The tool picks the stage:

```
cmake -S tools -B build/tools && cmake --build build/tools
build/tools/tdc_size/tdc_size pick 6 9 benches/tables/tdc_dly_tt.csv benches/tables/tdc_dly_ss.csv benches/tables/tdc_dly_ff.csv
stage: nf = 1 (p and n), no extra load
tau_tt_ps = 7.210 (fall 7.153, rise 7.268; rise/fall mismatch 1.6 %)
span_tt_ps = 115.4 (16 steps)
tau_ss_ps = 10.800, span 172.8 ps
tau_ff_ps = 4.928, span 78.8 ps
  (nf = 2: tau 5.223 ps)
  (nf = 3: tau 4.561 ps)
```

No SA offset table was swept: the offset above is from the pair's σ alone (not run).

### Bench

`benches/tdc.py` (a command bench; the measuring code is `benches/tdc_meas.py`, function
`measure(header, netlist, workdir, …)`). The deck is `benches/tdc.sp`, a plain ngspice deck (the
level, its output loads, gear at reltol 1e-4, the transient, the power measure and the outputs
written to `tdc_q.txt`); it includes `tdc_run.inc`, which `tdc_meas.py` writes: the corner
header, the leaves, the run's step, length and power window, and the start and stop sequences as
PWL sources. One ngspice run per corner: phases
in 3 ps steps over ±(8.5 τ + 3 ps), τ from the corner's table, then 10 ps steps out to ±100 ps;
2 before the reference rises, 3 with the reference high
well after it rose, 3 after its falling edge, then one true 250 MHz cycle for the power and for
q's hold (read 0.3, 1.9, 2.25 and 3.9 ns after the stop edge: all four must agree). The sweep uses
compressed reference cycles (start high 320 ps, then low until the lines clear). It writes
`$SIGNOFF_DIR/tdc_transfer.csv` and prints `tau_ps`, `zero_offset_ps`, `span_ps`, `dnl_max_lsb`,
`tdc_power_uw`, `tdc_window_ok`. Definitions are in `benches/tdc_meas.py`; DNL's resolution is the
3 ps step over τ (0.4 LSB at tt, 0.6 at ff), so it bounds the DNL only coarsely.

Run: `signoff sim signoff/lomvar.toml tdc --corner CORNER` (bench `tdc`: `command =
"python3 benches/tdc.py"`, `cell` = the five tdc leaves).

| corner | tau_ps | zero_offset_ps | span_ps | dnl_max_lsb | tdc_power_uw | tdc_window_ok | points | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 7.2 | −3.0 | 108 | 0.25 | 6.23 | 1 | 55 | 275 s |
| ss | 10.8 | −1.5 | 162 | 0.17 | 5.71 | 1 | 67 | 321 s |
| ff | 5.0 | −3.0 | 75 | 0.40 | 6.96 | 1 | 45 | 299 s |

Plain-deck reruns (run H5-tdc: `signoff sim signoff/lomvar.toml tdc --corner tt|ss|ff`, 2026-12-20,
development session, after the bench became `benches/tdc.sp` plus `tdc_run.inc`): tt 7.2 / -3 /
108 / 0.25 / 6.227 uW / 1 (7 m 30 s), ss 10.8 / -1.5 / 162 / 0.167 / 5.708 uW / 1 (9 m 34 s),
ff 5.0 / -3 / 75 / 0.40 / 6.963 uW / 1 (6 m 02 s) (tau, zero offset, span, DNL, power, window;
wall times on a loaded machine): the same figures as the table above.

(Wall times on the shared machine, with other workers' runs beside it.) Every read was a clean
thermometer code: no bubbles, no output off a rail at the read. The transfers are committed as
`benches/tables/tdc_transfer_{tt,ss,ff}.csv` (kind, phase_ps, ones, bits q0..q15, clean).

Power is far under the 0.3 mW budget: the lines switch 17 small nodes each per edge and the flops
fire once per reference cycle.

## RETIME (`spice/retime.sp`, a leaf)

Ports `ref ck ckr vdd vss`. An inverter on `ref`, then three static master-slave flops on `ck`
(local `ckb`/`cki` from two 2-fin inverters); `ckr` is the third flop's output. It rises on a `ck`
edge, two periods after the first edge that catches the inverted reference (plus clock-to-output),
and stays high for half a reference period. The flops are lvt, their master latches 2 fins, the
rest 1 fin.

Failure-rate budget: one failure in 10^6 years per instance (a chip of a thousand tiles, one in a
thousand years). Flop 1 on the edge of metastability, ss, 5.0 GHz
(`python3 benches/tables/tdc_retime_mtbf.py ss 5e9`, bisection to 1e-19 s, then clock-to-q at
1e-13..1e-17 s from the balance point):

| figure | value |
|---|---|
| regeneration τ | 3.83 ps |
| window Tw (two-sided, referred to tcq0) | 4.46 ps |
| tcq0 (data 60 ps early) | 41.3 ps |
| setup (tcq grown 10 %) | 26.0 ps |

`tdc_size mtbf 3.834e-12 4.463e-12 4.127e-11 2.598e-11 5e9 250e6 3.156e13`: each added flop
gives 132.7 ps to resolve; MTBF = 10^-6.7 s with one flop, 10^8.3 s (6 years) with two,
10^23.3 s with three. Three flops are needed; at 6 GHz three give 10^15.7 s. 250 million
samples a second counts the falling edges; the rising edges (ckr's fall) double the rate and
halve these times, which changes no count.

Works at tt, ss and ff (`benches/tables/tdc_retime_run.sp`, a deck bench `retime` in the
development scratch configuration, now bench `retime` of signoff/lomvar.toml; also run with plain ngspice at ss and ff): latency from the reference's
falling edge (mid-rail) to ckr's rise, with the ck edge 30 ps after the reference's edge:

| corner | latency 2.5 GHz | latency 5.0 GHz | ckr high | power 2.5 / 5.0 GHz |
|---|---|---|---|---|
| tt | 882 ps | 482 ps | 1993 ps | 3.6 / 6.0 µW |
| ss | 909 ps | 509 ps | 1989 ps | 3.2 / 5.3 µW |
| ff | 866 ps | 466 ps | 1996 ps | 4.3 / 7.3 µW |

Added latency: two ck periods plus clock-to-output (52 ps at tt into 2 fF), plus the wait for the
first ck edge (0 to one period). The logic must allow for it and for R12's short `ckr` cycle.

## Design failures (cause and fix)

1. Tap against neighbour paired the steps. Cause: the crossing of a tap with its neighbour sits
   near 0.55 V when the rising tap leads and near 0.15 V when the falling one leads; there the
   nmos pair is nearly off and the flop decides a step late. Fix: complementary lines (below).
2. Tap against a mid-rail reference (a shorted inverter) alternated odd and even steps by about
   ±4 ps with bubbles. Cause: at a 0.35 V common mode the pair integrates a moving input over a
   long aperture, and the convex current biases rising taps early and falling taps late. Fix: two
   complementary lines, so every flop sees the same differential crossing.
3. Line B's head led line A by 5.5 ps and the steps alternated 4/12 ps. Cause: a 2-fin stacked
   inverter is as fast as one stage, not two, so the crossing level alternated tap to tap. Fix: a
   1-fin stacked inverter: B leads by 2.7 ps at the head, 0.2–0.8 ps down the line; the
   tt transfer then reads 6 and 9 ps code widths at 3 ps steps, no alternation beyond that.
4. Zero phase read 12 ones, then (after a first skew) sat 16 ps late. Cause: the clock buffer and
   the flops' aperture (~35 ps) sat on the stop side only; then stacked skew stages overshot. Fix:
   a skew of four plain 1-fin inverters on the start side: offset −3.0 ps at tt and ff, −1.5 ps
   at ss.
5. ngspice stopped with "timestep too small" at random edges of the TDC deck (trap, default
   tolerances, tmax 5 ps), and its operating point failed at reltol 1e-4 (the flops' latches are
   bistable at DC). Fix: gear, reltol 1e-4, tmax ≤ 3.3 ps, uic with a warm-up slot not read.
6. A balanced flop had not resolved at the read (q11 at 0.62 V). Cause: the compressed stop
   pulse (150 ps) precharged the flop first. Fix: 250 ps pulse; such reads are counted apart
   ("unresolved") and do not fail the window.
7. RETIME with rvt flops: τ 9.25 ps at ss, MTBF 10^5 s with three flops. Cause: little overdrive
   at 0.665 V, 125 °C, and wire load dominating 1-fin nodes. Fix: lvt flops (τ 5.83 ps), then
   2-fin master latches (τ 3.83 ps, 10^23 s).

## Open

- DNL only at the bench's 3 ps resolution; a 1 ps sweep at tt is not in the bench (time budget).
- No mismatch run yet (`mm = 1`, seeded): the flops' offset and the lines' step spread are from
  σ alone.
- The flops' latches have a metastable operating point: a deck that starts with a `.op` reads
  q = 0.35 V until the first stop edge. Use `uic` with a warm-up edge, or `.nodeset`.
