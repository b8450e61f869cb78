# Lomvar

Lomvar is per-tile clock IP for a many-tile accelerator: an all-digital PLL built around a
time-to-digital converter, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and −40 to 125 °C.
From a 250 MHz reference it delivers 2.5 to 5.0 GHz in 250 MHz steps (N = 10..20), with a 10 MHz
loop bandwidth. The analog blocks are hand-written SPICE on transistors; the logic is synthesisable
SystemVerilog, run inside ngspice through d_cosim and Verilator. It is a pre-layout design.

```
             +---------------------------- lomvar (spice/lomvar.sp) ---------------------------+
 ref 250M ---+--> TDC start          TDC: 16 inverters + 16 SA flops --q[15:0]--> logic        |
             |    TDC stop <--- div <-- DIV: TSPC 2/3 prescaler + P/S counters <--ckd--+       |
             +--> RETIME: D = /ref, CK = ckd --> ckr (logic clock)                      |       |
             |                                                                          |       |
 logic (rtl/) --coarse[5:0], fine[62:0]--> DCO: 3-stage ring, 6-bit C bank, 63 fine cells -+-ph0--> OBUF --> clk_out (20 fF)
             +----------------------------------------------------------------------------------+
```

## State

This is the first whole loop: every block is a transistor first cut, the logic holds the loop
filter, lock detection, registers and watchdogs, and the whole transistor loop locks at 5.0 GHz at
the typical corner. Band search, gain normalization, tracking, the frequency monitor, the start-up
sequencer, the C++ loop model, the buffer bench and the logic's OpenROAD flow are not built yet;
every row they judge stands in `signoff/pending` with its reason. Sign-off ends SIGNOFF OPEN.

## Results

Each figure names the run that made it. "CI" is `make test` (`signoff run signoff/lomvar.toml -j 8`);
its per-corner figures are in `build/signoff/lomvar/spec/`. Limits are the specification's.

RESULTS_TABLE

## Commands

- `make lock`: the whole transistor loop at N = 20 at the typical corner (bench `loop`, through
  `signoff sim`); prints lock time, power and the edge tool's jitter figures.
- `make test`: what CI runs (`.ci/run` calls it): builds and tests the C++ tools (ctest), runs the
  logic's unit checks and builds the d_cosim library, then `signoff run signoff/lomvar.toml -j 8`
  over every bench and corner, and prints `signoff/pending`.

Other targets: `make dco CORNER=ss` (one bench at one corner), `make tools`, `make rtl`,
`make plots` (redraws `docs/plots/` from run folders; needs matplotlib).

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of machine, with the ASAP7
kit under `$PDK_ROOT`, ngspice 45, Verilator and Yosys). It judges every row of the specification
from the locked limits (`signoff/lomvar.limits.toml`, an unchanged copy of the lock) and the
project's benches (`signoff/lomvar.toml`). Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failing item stands in `signoff/pending` with its reason.

## Files

| folder | what |
|---|---|
| `spice/` | transistor blocks, one a file: leaves and the levels that join them (`spice/README.md`) |
| `rtl/` | the logic, its unit checks and the d_cosim wrapper (`rtl/README.md`) |
| `benches/` | bench scripts and decks; `benches/tables/` the ngspice sweeps the sizing tools read; `benches/behav/` bench-only behavioural blocks used while the loop was first closed |
| `tools/` | C++: the edge measurement (`tools/edges`), the DCO and TDC sizing tools |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | block notes, the review table (`docs/review.md`), design failures (`docs/failures.md`), the second review (`docs/design_review.rst`), plots |
| `model/` | the C++ loop model (not built yet) |
