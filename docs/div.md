# DIV: the feedback divider

`spice/div.sp` (a level) joins the leaves `div_pre23`, `div_tspcm`, `div_out` and the static gates
`div_inv`, `div_nand2`, `div_nor2`, `div_nor3`, `div_aoi21`, `div_xor2`. Ports, in order:
`ck p0 p1 p2 p3 s hold div vdd vss`. N = 2P + S with P = p[3:0] in 5..10 and S = s in 0..1.
Every device is RVT, 1 fin unless its comment gives a reason for more.

## Structure

```
 ck --+--> div_pre23 (TSPC 2/3: FF1, FF2) --q1--> 4-bit down counter (div_tspcm x4) --+
      |          ^ mc                                  |  c == 1: tc, c == 2: swallow  |
      |          +----------- mc = s & (c == 2) <------+                              |
      |                                                t = tc & !F <------------------+
      +--> div_out (TSPC, takes t when q2 is high) --> div
 hold --> prescaler to (0,0); static latch F (set by hold, cleared by q1) -> counter loads P
```

- **Prescaler** (`div_pre23`): two positive-edge TSPC flops on `ck`. A TSPC flop holds its first
  stage's node at the rising edge, so the logic is that first stage: FF1 takes
  `q1 <= !q1 & !(q2 & mc) & !hold` (a NAND3 of `q1b`, `NAND2(q2, mc)` and `holdb`), FF2 takes
  `q2 <= q1`. With `mc` low the state (q1, q2) runs (1,0) -> (0,1): divide by 2; with `mc` high
  (0,0) is inserted: divide by 3. `mc` is read only at the edge that leaves (0,1), two `ck`
  periods after `q1` rose.
- **Counter**: four `div_tspcm` flops (TSPC with an AOI22 first stage) clocked by `q1`, storing
  `!c`. Each step is `c' = ld ? P : c - 1` with `ld = tc | F`, `tc = (c == 1)`, so c runs
  P, P-1, .., 1. The prescaler divides by 3 in the cycle with c = 2 when s = 1, so one count is
  2(P-1) + 2 + S = 2P + S `ck` periods. The decrement is `dec_i = c_i ^ !(c_{i-1} | .. | c_0)`
  (bit 0 toggles). The counter has two `ck` periods a step, so its logic is 1-fin static CMOS.
- **Output flop** (`div_out`): `div <= q2d ? t : div`, where `q2d` is `q2` through two inverters.
  `t` is steady through the whole c = 1 cycle; `q2` is high only in state (0,1), so the flop takes
  `t` at the one `ck` edge that ends that cycle, whatever the counter's delay: `div` rises on a
  fixed `ck` edge, two TSPC stages and an inverter after it (the rising edge runs through the
  stage-3 nmos stack, 2 fins, and the 3-fin output inverter). The next edge (q2 low) keeps `div`
  high and the one after drops it: `div` is high for 2 `ck` periods, low for N - 2.
- **Hold**: `hold` forces FF1's input low, so the prescaler falls to (0,0) within two edges and
  stops; it also sets the static latch F (NOR2 + AOI21), which makes the counter load P and
  keeps `t` low. After `hold` falls, the first `ck` rising edge takes the prescaler to (1,0);
  the counter loads P on that `q1` edge, and `q1` itself clears F about four stages later (after
  the counter flops have resolved), so `ld` has two `ck` periods to settle. The first `div`
  rising edge is launched by `ck` rising edge N + 1 after `hold` falls (the first edge after the
  fall counted as 1), then one every N. F is static, so a hold of any length leaves nothing to
  leak away; the counter's TSPC outputs float while `q1` stops, but they are reloaded on the first
  `q1` edge before anything reads them.

## Sizes and their reasons

| part | size | reason |
|---|---|---|
| prescaler clocked devices | stage-1 pmos 1, stage-2 pmos 1, stage-2 foot 1, stage-3 nmos 2 fins | the DCO's `ckd` has about 2 fF for DIV and RETIME; the 2-fin stage-3 stacks make `q1b`, `q2` (which start all of the divider's timing) fast |
| FF1 first stage | 3 series nmos of 2 fins | the NAND3 must fall within a `ck` period at ss |
| `q1` buffer | 3 fins | clocks 4 counter flops (16 clocked fins) |
| counter flops, gates | 1 fin | two `ck` periods a step; smallest load on `q1`, least power |
| `div_out` stage 2 foot, stage 3 | 2 fins | `y` must fall well inside the hold margin; the stage-3 fall is the feedback edge |
| `div_out` qualifier delay | 3 inverters, 1 fin | `q2`'s own change after an edge reaches this flop's first stage about four stages after `ck`, after its stage 2 has resolved |
| output inverter | 3 fins | drives the TDC's stop input and the logic (2 fF on the bench) |

In every TSPC flop the clock pmos of the first stage sits next to its output node `x`, and the
clock nmos of the third stage next to the flop output (see failure 2 below).

## Figures

Bench: `benches/div.py`, a signoff command bench (ideal `ck`, PULSE rail to rail, 10 ps edges;
2 fF x cscale on `div`; nominal devices, mm = 0). Its deck is `benches/div.sp`, a plain ngspice
deck (the level, its sources and load, the transient, the waveform written to `div_wave.txt`);
it includes `div_run.inc`, which `div.py` writes for each run (corner header, leaves, ratio bits,
clock period, the fall of `hold`, run length and step). Run with
`signoff sim signoff/lomvar.toml div --corner CORNER` (run in development with a scratch configuration whose bench entry, the
nine leaves and `command = "python3 benches/div.py"`, is the one now in that file).

| figure | tt | ss | ff |
|---|---|---|---|
| every N = 10..20 right at 5 and 6 GHz (`div_ok`, `div_fail_count`) | 1, 0 | 1, 0 | 1, 0 |
| first `div` edge launched by `ck` edge (`div_latency_cycles_nNN`) | N + 1 for every N | N + 1 | N + 1 |
| power at 5 GHz, N = 20 (`div_power_uw`) | 14.58 uW | 13.83 uW | 15.93 uW |
| `ck` rising to `div` rising, 5 GHz, N = 20 (`div_delay_ps`) | 21.04 ps | 31.49 ps | 14.59 ps |
| `ck` input charge / vdd (`div_ck_cap_ff`) | 0.573 fF | 0.516 fF | 0.668 fF |
| highest `ck` that divides right, N = 10, 19, 20 (`div_fmax_ghz`, `--fmax`) | 14.25 GHz | 9.50 GHz | >= 20 GHz (the search stops at 20) |
| N = 20 right at 2.0 GHz (`div_ok_2g`, `--fmax`) | 1 | 1 | 1 |
| bench time on one core | 3 m 43 s | 3 m 59 s | 3 m 54 s |

`div_fmax_ghz` counts the latency after `hold` as well as the divided periods. Against the plan's
"1.2 x f_max of its corner": the DCO note gives f(0,0) = 6.3 GHz at ss by its tables, so 7.6 GHz
is needed there and 9.5 GHz is measured; the DCO's measured f_max at tt and ff was not yet
available, so that comparison is left to the lead (1.2 x f_max must stay below 14.25 GHz at tt
and 20 GHz at ff, where the search stopped).

The delay is the same for every N (21.04 ps at 5 GHz and 21.01 ps at 6 GHz, tt, for each N = 10..20:
the output flop takes its edge from `ck` alone). `div_power_uw` is the divider's own supply; the load it puts on the DCO's `ck`
buffer is the capacitance above. Mismatch (`--mm`: seeds 1..5, N = 19 and 20 at 6 GHz, tt):
all 10 runs right, latency N + 1 in each (`div_mm_fail_count` 0), and the `ck`-to-`div` delay
spreads by 0.63 ps (one sigma, `div_mm_delay_sigma_ps`): a fixed offset of each part, which the
loop does not see. The same at ss and ff: 0 failures each, delay sigma 1.03 ps (ss) and 0.37 ps (ff).

Plain-deck reruns (run H5-div: `signoff sim signoff/lomvar.toml div --corner tt|ss|ff`, 2026-12-20,
development session, after the bench became `benches/div.sp` plus `div_run.inc`): every N right at
5 and 6 GHz with latency N + 1 at each corner; power, delay and `ck` charge tt 14.58 uW / 21.04 ps /
0.573 fF (6 m 42 s), ss 13.83 / 31.49 / 0.516 (6 m 25 s), ff 15.93 / 14.59 / 0.668 (5 m 13 s; wall
times on a loaded machine): the same as the table. `divlow` at tt: `div_ok_2g` 1; `divmm` at tt:
0 failures in 5 seeds, delay sigma 0.632 ps; `divfmax` at tt: 14.25 GHz. The other corners of these
three were not rerun.

Commands: `signoff sim signoff/lomvar.toml div --corner tt|ss|ff` (the table's first five
rows), `... divfmax --corner tt|ss|ff` (`python3 benches/div.py --fmax`), `... divmm --corner tt|ss|ff`
(`python3 benches/div.py --mm`).

Not run: a ratio change on the fly (P and S are read at each terminal count, so a change between
two terminal counts takes effect at the next one; not simulated), supply steps, doubled wire
load, more than 5 mismatch seeds, the setup time of `hold` before the first `ck` edge (the
bench lets `hold` fall 0.75 period before it), and the DIV inside the whole loop.

## Design failures met (cause and fix)

1. Counter stuck after one step. Cause: the level named bit 0's decrement `dec0` but nothing drove
   it (a floating net at mid-rail). Fix: bit 0 toggles from its own output (`cb0` into its flop).
2. Counter bits flipped in mid-cycle (c = 1 -> 0 -> 15, no reload). Cause: in the TSPC first stage
   the clock pmos sat at the supply end, so while the clock was high the AOI22's inner pmos nodes
   shared charge onto `x` (0 -> 0.4 V) and stage 2 partly discharged; held-high outputs also
   drooped to 0.5 V by sharing with the stage-3 stack node. Fix: the clock pmos next to `x` and
   the stage-3 clock nmos next to the output, in every TSPC flop.
3. No operating point (bistable latch, dynamic nodes): "timestep too small" at t = 0. Fix: the
   bench starts with `uic` and a 100 ps supply ramp.
4. N = 20 at 2.0 GHz stopped with "timestep too small" at a 10 ps step. Fix: the step is
   per/50 but at most 4 ps, with one retry at half the step.
5. First count after `hold` one prescaler cycle long above 7.25 GHz at ss (11.0 GHz at tt). Cause:
   F was cleared by `q2`, one `ck` period before the counter's second `q1` edge, and
   F -> ld -> ldb -> counter first stage (four 1-fin gates) did not settle in that period, so
   the counter loaded P twice. Fix: F is cleared by `q1` (the load edge itself, after the flops
   have resolved), which gives that path two periods.
