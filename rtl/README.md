# rtl/: Lomvar's loop logic

Synthesisable SystemVerilog, one module a file, no `initial` and no delays in design code, one
clock per `always` block. It is read by Verilator (lint `-Wall` clean), by Yosys through
`read_slang` and by Icarus Verilog 13 (`iverilog -g2012`). The plan is the Lomvar architecture,
sections 1 and 3 to 6; the findings it answers are the design review's R1 to R4, R6 to R9, R11, R12
and S3. Ports (below) and the register map (docs/datasheet.md, section 2) are the interface
contract fixed by the lead.

## Modules

| module | file | what it does |
|---|---|---|
| `lomvar_core` | `lomvar_core.sv` | the top: ports of plan section 6, reset synchronizers, the `div_clk` freshness toggle, the registered thermometer, the asynchronous gating of `locked` and `fault` |
| `tdc_decode` | `tdc_decode.sv` | takes `tdc_q` and the freshness toggle at each `ckr` edge; e = ones − 8 when q0 = 1, e = −8 when q0 = 0; `fresh` |
| `pi_filter` | `pi_filter.sv` | y = I − Kp·e, I ← clamp(I − Ki·e); 4·Kp while \|e\| = 8 (in lock from the fourth saturated sample of one sign, pulling in or after a hop from the first: design failure 74); 16 Ki while saturated in a commanded change's pull-in still unlocked 80 cycles after the change (`pull_in`: a row off by more than the proportional step; the 100 C ramp at ff); conditional integration: while pulling in or settling after a hop and outside such a change's pull-in, a saturated sample leaves I as it is, at most 32 until the next lock (design review Q12; design failure 112); 16 fractional bits; first-order error-feedback ΣΔ on frac(y) every `ckr` cycle; fine code clamped to 0..63 (y below 0 gives 0). Modes: open (code and I from a Q6.8 preset), closed, walk (I frozen, y = I ± 2), load (I and this edge's code from a new value: a tracking hop) |
| `therm_dec` | `therm_dec.sv` | 0..63 → 63-bit thermometer (th[i] = code > i) |
| `lock_detect` | `lock_detect.sv` | lock after 16 consecutive fresh samples with \|e\| ≤ 2; loss of lock (\|e\| = 8 on 8 fresh samples, or the fine code at 0 or 63 for 64 cycles) once armed; disarmed after a start or ratio change until the first lock or 500 `ckr` cycles (2 µs, R6), and always during calibration (`arm_en`) |
| `race_counters` | `race_counters.sv` | 12-bit divided count (11 bits and the wrap bit) in Gray on `div_clk`, taken into `ckr` through two flops a bit; 11-bit reference count on `ckr`; a window of 2,048 `ckr` cycles gives the divided edges in it (the difference of two reads through the same flops, ±1); `restart` begins a window, otherwise windows follow each other |
| `band_search` | `band_search.sv` | R11: fine at k_s = 11 (every lock code then in 11..53 for a fine range of 1.5 coarse units or more, inside the tracker's inner range); six races of successive approximation to the highest coarse code still fast (count ≥ 2,048); five final races keep it by majority or take the next faster code; at 0 a race at coarse 0, fine 0 still slow, at 63 a race at fine 63 still fast, flags the band failed |
| `gain_norm` | `gain_norm.sv` | per ratio after band search (R9): a two-race frequency estimate of the lock code, lock with conservative gains, K_fine from 2 × 8 races at the lock code ∓ 8, the band offset from 4 + 4 races at (b+1, fine 16) and (b, fine 48), relock, 16 timed walks (integrator frozen, fine ± 2) for G, then the offset, G, Kp, Ki and τ by five divisions ("Loop gains" below); every product, quotient and race sum on one serial multiplier-divider (two 16/17-bit registers, one 16-bit register, one 17-bit adder); a quick mode for a re-search (estimate, lock, walks, Kp, Ki: the search ends about 110 µs after it starts); the one serial unit is shared with the row follower: its carry (\|d\|·b + ⌊den/2⌋)/den as operation FOL, 35 cycles, while gain_norm is idle (a start takes the unit, the follower waits); the unit's registers, the seven results and the walks' sums behind clock gates |
| `tracker` | `tracker.sv` | R4: integrator in the outer 15 % of the fine range (below 9.45 or above 53.55; with an offset wider than 39 LSB, the middle of the bands' overlap ± 2.5 LSB) for 256 cycles while locked → coarse ± 1 and the integrator ∓ (the ratio's band offset + 1.5 oc), in the same edge; oc, the learned offset correction, takes each hop's miss measured 512 locked cycles after it (no hop in that window); cleared at each row load; in the first 128 cycles after a hop each saturated sample pulls I by 6·Kp toward the error; the offset in use, the two thresholds and 6·Kp are registered a cycle ahead, off the loop's path to the fine code; one adder and clamp for a hop's, a pull's and the pull-in's band move; the learned offset and the hop record behind clock gates |
| `freq_monitor` | `freq_monitor.sv` | R3, R7: judges every complete window once armed; a divided count outside 2,043..2,053 (wrap bit included) sets FAULTS[5]; a window that overlaps a commanded ratio change (to the new lock, ≤ 2 µs) or began unarmed is discarded |
| `sequencer` | `sequencer.sv` | start-up over N = 10..20 storing each row, its first band-search race no earlier than 1,024 `ckr` cycles after reset (PWRUP_CYCLES: the regulator settled, design review P2); preset start; ratio change: row N' as the follower keeps it, read through the table's one port and loaded in one `ckr` cycle (P1), with the realigned divider restart (R6, N2); the row follower (every stored row follows the running ratio's drift, hopping bands); the re-search of the running ratio after 2 µs unlocked; a change's pull-in still unlocked 80 cycles after it pulls faster (`pull_in`), and with tracking on moves a band when the integrator sits at an end of the fine range for 32 cycles (a row more than a band off); `locked` allowed only at the programmed ratio outside calibration and searches (S3); NORUN when the programmed ratio's band failed; the follower's carry on gain_norm's serial unit, the pull-in's band move on the tracker's adder; the next-row codes and the follower's registers behind clock gates |
| `regs` | `regs.sv` | the register map (`docs/datasheet.md`, section 2); writes synchronous to `ckr`; the per-ratio table as a standard-cell memory (the kit's latches behind a clock gate a row and field, one write register, a valid bit a row and field; "Table" below) with its two read ports (bus by TSEL, sequencer by one row index) and the live copy of the running row; MEAS of the last calibration; sticky faults and error bits (err_row, FAULTS[11]: a start or change to a row not valid); every held group behind its clock gate |
| `reg_rmux` | `reg_rmux.sv` | the bus read multiplexer: the word at `reg_addr`, the address decoded once and each word gated by its select (an AND-OR tree); kept as its own module through synthesis (`keep_hierarchy`) so that the address's path stays a decoder and the tree: flattened, it was 23 cells deep and missed the 500 ps between the interface's budgets (run F-3) |
| `div_ctrl` | `div_ctrl.sv` | `div_p` = N >> 1, `div_s` = N & 1 of the sequencer's divider ratio, N − 4 from a realigning hold's start to the first `ckr` rising edge after its release (the preload: the first divided edge lands on its reference edge, N2); `div_hold` = not running, or a realigning pulse that ends on `ckr`'s falling edge (one negative-edge flop) |
| `watchdog` | `watchdog.sv` | (a) reference-clocked: `ckr` or `div_clk` missing for 4 reference cycles while the divider runs outside calibration (R7); `div_clk`'s toggle is taken on the reference's falling edge; (b) `div_clk`-clocked: no reference edge (a toggle on the reference's falling edge) for 4 divided cycles; clear handshakes |
| `sync2` | `sync2.sv` | two-flop synchronizer; also the reset synchronizer of the `ckr` and `ref` domains |
| `cg_icg` | `cg_icg.sv` | the clock gate of a register group that holds between writes: the kit's ICGx1 under `SYNTHESIS` (ENA, SE, GCLK = CLK and the latched ENA or SE), a latch open while `clk` was low ANDed with `clk` for Verilator; SE is the reset on every gate (96 gates in the flow's synthesis) |
| `cg_icg_lat` | `cg_icg_lat.sv` | `cg_icg` for a row field of the table: the same ICGx1 in the flow; for Verilator a second output that opens the field's latches after the edge's flops have sampled (docs/failures.md, 102) |
| `lomvar_cosim` | `cosim/lomvar_cosim.sv` | `lomvar_core` behind one input vector `vin[40:0]` and one output vector `vout[92:0]` (map below) |
| `lomvar_cosim_vlng` | `cosim/lomvar_cosim_vlng.v` | the top that `ngspice vlnggen` compiles: `vin`/`vout` cut into words of ≤ 31 bits (see "d_cosim") |

The two cosim wrappers stay out of `rtl/*.sv`, so `read_slang rtl/*.sv` elaborates `lomvar_core`
as the only top. read_slang always defines `SYNTHESIS`, so a Yosys read without the kit's Liberty
takes the kit's clock gate from `rtl/tests/kit_cells.v` (a black box): `yosys -p "read_verilog -lib
rtl/tests/kit_cells.v; read_slang rtl/*.sv; synth -top lomvar_core"`.

Not built: CTRL[5] (recalibration of the running ratio, optional in the contract: the bit is
accepted and does nothing).

## Ports of `lomvar_core`

| port | dir | width | meaning |
|---|---|---|---|
| `ckr` | in | 1 | logic clock: the reference's falling edge retimed by the DCO (~2 ns after the reference rises) |
| `div_clk` | in | 1 | divided clock (TDC stop) |
| `ref` | in | 1 | 250 MHz reference. `ref` is a SystemVerilog keyword, so the port is the escaped identifier `\ref ` (instantiate with `.\ref (net)`); Verilator's C++ names it `ref` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `tdc_q` | in | 16 | TDC sense-amplifier flops, q0 first stage |
| `reg_we`, `reg_addr`, `reg_wdata` | in | 1, 4, 16 | register write, taken at the `ckr` edge |
| `reg_rdata` | out | 16 | combinational read of `reg_addr` |
| `coarse` | out | 6 | coarse code (the row of RATIO while stopped; band search, calibration, the running ratio's band with tracking) |
| `fine_th` | out | 63 | fine thermometer, flops; `fine_th[i]` = fine code > i |
| `div_p`, `div_s` | out | 4, 1 | N = 2P + S: RATIO while stopped, the ratio being calibrated or run |
| `div_hold` | out | 1 | high while not running; falls at the `ckr` edge that sets `run`; a realigning pulse with each change of `div_p`/`div_s` while running, released on `ckr`'s falling edge |
| `locked` | out | 1 | lock at the programmed ratio, never during calibration (S3); gated asynchronously by the watchdogs |
| `fault` | out | 1 | any sticky fault (loss of lock, monitor, watchdogs), asynchronous OR; not the error bits |

Control sense (R1): a higher code adds load and lowers the DCO frequency; a late divided edge
(e > 0) lowers the fine code.

## Clocks, resets, crossings, latency

- `ckr` domain: filter, lock, calibration, sequencer, race window, monitor, registers. Reset
  released two `ckr` edges after `rst_n` rises. One flop in `div_ctrl` runs on `ckr`'s falling
  edge (the end of the realigning hold).
- `ref` domain: watchdog (a). Reset released two `ref` edges after `rst_n` rises. Watchdog (a)
  takes `div_clk`'s toggle on the reference's falling edge, and watchdog (b)'s reference toggle
  flips on the reference's falling edge: a locked divided edge sits within a few TDC steps of the
  reference's rising edge, so either, on that edge, would be sampled as it changes (design
  failure below).
- `div_clk` domain: the freshness toggle `div_tog`, the race's Gray counter and watchdog (b). They
  take the raw `rst_n`: `div_hold` is high from reset until `run` is set, so `div_clk` is stopped
  when the reset releases. Watchdog (b)'s counter is also reset while `div_hold` is high, skips
  three divided edges after each release (its synchronizer fills), and counts only while the
  divider is watched (`run` through sync2 in that domain).
- Race counters: the 12-bit divided count crosses in Gray code through two flops a bit; a
  window's count is the difference of two reads through the same flops, so their latency cancels.
- Freshness: `div_tog` flips at every divided rising edge. At `ckr` edge k, `tdc_decode` takes
  `tdc_q` and `div_tog` into flops; the sample is fresh when `div_tog` changed since edge k−1. The
  filter, the lock detector and the e readback use that sample at edge k+1, so the fine code
  answers a divided edge **1.5 reference cycles** after it (ckr is ~0.5 cycle after the reference),
  as the plan counts. The toggle flop is a single capture flop like the TDC bits, with a whole `ckr`
  cycle (timed at 2.5 ns) to settle; a second synchronizer stage would add a cycle of loop delay. A
  divided edge on a `ckr` edge is counted once, in one of the two cycles.
- A register write takes effect at the `ckr` edge where `reg_we` is high. Every write is
  idempotent: holding `reg_we` for several cycles is harmless.
- The watchdog flags act on `locked` and `fault` without `ckr` (combinational gating); the `ckr`
  domain sees them through `sync2` for the status register and to restart the lock detector.
- Not watched: the divider while held, and during calibration (band search races the slowest
  bands, where N = 20 divides about 1 GHz to 50 MHz, below watchdog (a)'s 1/(MISS + 1) of the
  reference, and the divided clock is far from the reference, where (b)'s toggle can alias).

## Register map

The register map (`reg_addr`, 16-bit data), the interface contract, is in the datasheet
(`docs/datasheet.md`, section 2), with the rules for sticky faults and for writes during
calibration.

## Start-up, ratio change, tracking

Start-up (`cal` = 1), per N = 10..20, after 16 `ckr` cycles and a realigned divider restart:
band search (11 or 12 races), gain normalization (2 estimate races, lock, 16 K races, 8 offset
races, relock, 16 walks, divisions), the row stored; then the loop starts at RATIO as a ratio
change. 3.4 ms in the loop bench (tt-like DCO). The calibration locks use the lock detector
internally with Kp 1/8, Ki 1/128 (G·4Kp·8 below the TDC's span of 8 for G up to 1.6); the
`locked` port stays low until the loop locks at RATIO after calibration (S3).

Ratio change while running (RATIO ≠ the running ratio), plan section 5 after the review's P1 and
N2: `locked` falls at the write edge; the lock detector is held in restart (loss of lock disarmed
until the first lock or 2 µs). At that edge row N' is read through the table's port as the row
follower keeps it (carried for drift, out of the tracker's outer 15 %), and at the next edge it
is loaded: coarse, fine start code, Kp and Ki into the loop and the live copy, `div_p`/`div_s` to
N' − 4 with a hold pulse that ends on `ckr`'s falling edge, N' from the next rising edge (the
divider's first period after the release is N' − 4: the retiming's two cycles, the first DCO edge
past the reference and the divider's one cycle of latency; `div_ctrl`). The first divided edge at
N' so lands within the divider's and retiming's delays of its reference edge (the event-level
loop's check `first_edge_within_half_period`: worst 0.094 DCO periods). Nothing is computed at the
change: drift since the row was last written is under a quarter LSB at N (a sweep starts there),
at most half an LSB at N'. Only where the follower's sweep in progress still has to carry 2 LSB
or more into row N' (a re-search's jump, a supply step) the change waits for that row, which the
follower does next (about 50 cycles). The monitor discards windows until the new lock or 2 µs.
Loss of lock re-arms 2 µs after the load. Before this (the calibrated loop of the design review),
a change spent about 40 cycles forming a drift-corrected start code and left the first divided
edge about four DCO cycles late: relock over the 110 pairs 296 / 484 / 661 ns at tt; now 84 / 128 /
177 ns after calibration (model, this issue's corner tables at tt, wires = 1; docs/datasheet.md).

Tracking: see `tracker` above; the fine code and the coarse code move at the same edge.

Stored rows follow the drift (plan section 5, tracking): while the loop is locked at RATIO with
`track_en`, a drift d (as above) of a quarter LSB or more starts a sweep: row N takes the live
codes (I, coarse) and every other row N' that did not fail FINE[N'] + d', hopping its own
coarse code by its own OFFSET[N'] while the corrected code lies in the outer 15 % (up to fifteen
bands a sweep). d' = d·N/N' for a fast drift (a sweep of 2 LSB or more: a supply step) and
d' = d·X[N]/X[N'], X[n] = n^1.40, for a slow one (sweeps under 2 LSB, and the sweep after a
tracker hop: a temperature ramp). For 512 locked cycles after a commanded ratio change the
follower only writes row N' with its lock codes and carries nothing (the loop's move there is
the start code's error, not a drift); a loss of lock ends that window. No sweep runs in a hop's
settling window. One row is one division (~34 `ckr` cycles) on the follower's own divider; a
sweep of ten rows is about 1.6 µs and runs on through a ratio change. COARSE and FINE read back
the followed codes (MEAS 3 keeps the calibration's fine code). The scaling: the DCO's period is
linear in its load and the fine cells add the same period at every band, so a drift that scales
every code alike needs N/N' of N's move at N'. The supply steps of the corner tables do (row 10
moves 1.96-2.11 times row 20, in OFFSET-counted LSB); their 100 °C ramp does not: the slower
codes move more and the band offsets shrink hot, row 10 moving 2.4-3.0 times row 20 (model,
build/h9 tables tt/ss/ff, 2026-12-20, development session). n^1.40 was fitted over the three
ramps. K_fine scaling (Kc[N]/Kc[N']) and offset scaling were tried and rejected (design
failures below). The loop bench's DCO has both drifts: `drift` scales every code alike (the
search steps), `tdr` is shaped as the tables' ramp (f·(1 + tdr·(f/5 GHz)^−0.32), the slow
drift of the tracking checks).

Re-search (plan section 5, lock): after calibration (`cal` start), with `track_en`, no watchdog
fault and the loop still unlocked 500 `ckr` cycles (2 µs) at the programmed ratio after a
change, a re-search or a loss of lock, the ratio is searched again: band search (11 races) and
gain normalization in quick mode (estimate, lock, walks: Kp, Ki, G stored; K_fine, offset, τ
kept), about 113 µs in the loop bench; `locked` low, STATUS[4] high, watchdogs off; the monitor
judges on (the contract blanks only commanded changes, so a search's races set FAULTS[5]). At
its end the row's coarse and fine codes are not overwritten: the follower carries the jump from
them to the search's lock codes into every row, then the loop restarts (realigned) at the new
codes. A failed search sets no band failed: the loop goes back to the row's codes and the ratio is
searched again 2 µs later (a search spoilt by a supply step is repeated, not fatal). A RATIO write
during a search waits for its end. A preset start (`cal` = 0, no calibration since reset) never
searches: the decks own their codes.

## Loop gains

Kp and Ki come from the measured G: Kp = GKP(N)/G, Ki = GKI(N)/G, from 0.1429 / 0.00355 at N = 10
to 0.1461 / 0.00371 at N = 20 (a table of 11 constants in `gain_norm`). They put the -3 dB point
at 10.5 MHz with 1.18 dB peaking (ζ = 1.2 in the continuous equivalent, G·Ki = (G·Kp/(2ζ))²) on
the sampled loop with its real delay, the C++ model's equation (model/README.md, "The sampled
loop"): the code answering divided edge k is taken at ckr, (1 + a) reference cycles later,

    P(z) = G z⁻² ((1 − a) + a z⁻¹) / (1 − z⁻¹),   L(z) = (Kp + Ki/(1 − z⁻¹)) P(z),
    a = 1/2 + 2.5/N + 52 ps/T    (ckr two DCO cycles and 52 ps after the reference's fall),

0.76 at N = 10, 0.64 at N = 20 (a development session's numpy sweep of w_n per N, 2026-12-20).
The design point is 10.5 MHz, not 10: with the TDC's quantization and the ring's noise in the
loop the model measures about 5 % below the linear sampled loop (9.44-9.51 MHz from a 10.0 MHz
design, `lomvar_model --task all` on tests/cases/model_tt, 2026-12-20, development session).
The first cut's G·Kp = 0.1775, G·Ki = 0.00547 came from a loop one reference cycle shorter
(z⁻¹ + z⁻²)/2 and gave 13.5-14.1 MHz in the model (design failure below).

## d_cosim: vector map and instance lines

`lomvar_cosim` has one input vector and one output vector:

| `vin` bit | signal | `vout` bit | signal |
|---|---|---|---|
| [0] | `ckr` | [15:0] | `reg_rdata` |
| [1] | `div_clk` | [21:16] | `coarse` |
| [2] | `ref` | [84:22] | `fine_th[62:0]` |
| [3] | `rst_n` | [88:85] | `div_p` |
| [19:4] | `tdc_q[15:0]` | [89] | `div_s` |
| [20] | `reg_we` | [90] | `div_hold` |
| [24:21] | `reg_addr[3:0]` | [91] | `locked` |
| [40:25] | `reg_wdata[15:0]` | [92] | `fault` |

**Node order: the k-th node of the d_cosim input list is `vin[k]`, the k-th node of the output list
is `vout[k]`** (ascending, bit 0 first). `lomvar_cosim_vlng` arranges this.

Why the extra top: ngspice 45's Verilator shim (`verilator_shim.cpp`, used by `vlnggen`) writes and
reads port bits with `1 << bit` on an `int`, so a port of 33..64 bits is silently wrong (bits above
31) and a port over 64 bits does not compile. `lomvar_cosim_vlng` cuts `vin` into two words and
`vout` into three (all 17..31 bits: one C type, declared in order), bit-reversed so that the shim's
MSB-first numbering gives the ascending order above. `rtl/cosim/build.sh` checks the generated
port lists and fails if the order ever differs.

Instance lines for a whole-loop deck (1 ps delays everywhere; XSPICE defaults are 1 ns). Names
are examples; the library path is the one `build.sh` prints:

```spice
* analog -> digital: ckr, div, ref, rst_n and the 16 TDC outputs
Aadc_clk [ckr div ref rst_n] [ckr_d div_d ref_d rstn_d] adc_lv
Aadc_q [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d] adc_lv
.model adc_lv adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)

* register writes (d_source columns in the order of its node list)
Aregs [we a3 a2 a1 a0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] regsrc
.model regsrc d_source(input_file="regs.vec")

* the logic: inputs vin[0..40], outputs vout[0..92], in ascending order
Acore [ckr_d div_d ref_d rstn_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d
+ q12_d q13_d q14_d q15_d we a0 a1 a2 a3 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 c0_d c1_d c2_d c3_d c4_d c5_d f0_d f1_d
+ f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d f18_d
+ f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d f32_d f33_d
+ f34_d f35_d f36_d f37_d f38_d f39_d f40_d f41_d f42_d f43_d f44_d f45_d f46_d f47_d f48_d
+ f49_d f50_d f51_d f52_d f53_d f54_d f55_d f56_d f57_d f58_d f59_d f60_d f61_d f62_d p0_d p1_d
+ p2_d p3_d s_d hold_d locked_d fault_d]
+ lomvar
.model lomvar d_cosim(simulation="build/rtl/cosim/lomvar_cosim_vlng.so" delay=1e-12)

* digital -> analog for the codes and divider controls that drive transistors
Adac_c [c0_d c1_d c2_d c3_d c4_d c5_d] [c0 c1 c2 c3 c4 c5] dac_lv
Adac_f [f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d
+ f16_d f17_d f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d
+ f31_d f32_d f33_d f34_d f35_d f36_d f37_d f38_d f39_d f40_d f41_d f42_d f43_d f44_d f45_d
+ f46_d f47_d f48_d f49_d f50_d f51_d f52_d f53_d f54_d f55_d f56_d f57_d f58_d f59_d f60_d
+ f61_d f62_d]
+ [f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25
+ f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48
+ f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62]
+ dac_lv
Adac_d [p0_d p1_d p2_d p3_d s_d hold_d] [p0 p1 p2 p3 s hold] dac_lv
.model dac_lv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
```

Bridge model lines take `{}` expressions of `.param`s (checked on ngspice 45). A relative
`simulation=` path is taken from ngspice's working directory.

Start-up in a deck: d_cosim starts every output at 0 and the shim reports only changes. The
Verilated flops start at 0, and a reset that is low from time 0 has no falling edge, so the reset
values load at the first `ckr` and `ref` edges while `rst_n` is low. Hold `rst_n` low for at least
two `ckr` and two `ref` rising edges (the smoke deck holds it 10 ns, 2 edges of each); `div_hold`
is high from the first evaluation (run starts at 0).

## Build and run

```sh
rtl/tests/run.sh           # the logic bench; last line "N passed, M failed"; exit 1 on any failure
rtl/cosim/build.sh         # ngspice vlnggen -> build/rtl/cosim/lomvar_cosim_vlng.so
rtl/cosim/smoke.sh         # ngspice runs rtl/cosim/smoke.sp on it; prints cosim_ok = 1
yosys -p "read_verilog -lib rtl/tests/kit_cells.v; read_slang rtl/*.sv; synth -top lomvar_core"
```

`run.sh` (signoff bench `logic`) runs, in order: Verilator lint of the core and of the cosim
wrappers, the Yosys read and generic synthesis (it prints `yosys_cells`), one Verilator
`--binary --timing` build of `tests/tb_core.sv` and `tests/tb_loop.sv` (no randomness), run with
`+core` (unit checks) and with `+loop` (the event-level loop), the same testbench built again with
`--x-initial unique` and run from Verilator's random reset (`+verilator+rand+reset+2
+verilator+seed+1`: every check again prefixed `rr_`, and `rr_figures_same`), and the cosim build
and smoke run.
Last, check `reset_x` runs `tests/tb_reset_x.sv` in Icarus Verilog 13, four-state (every variable
without a reset starts x), with the three clocks running and the reset released at 20 ns, reads
every output port and register address 8 `ckr` edges later and counts those with an x or z bit
(`reset_x_outputs`, 0 to pass; no figure if the logic does not elaborate).
It prints the loop's figures, `yosys_cells`, `reset_x_outputs`, `failures = M` (every check of
every part; a check or figure that prints nothing counts as failed) and last `N passed, M failed`.
Products go to `build/rtl/` (one core: `--build-jobs 1`, make -j 1). `tb_loop +debug` prints each
race of the first 3.2 ms; `+dbg_t0=T0 +dbg_t1=T1` (ns) prints e, code and integrator each cycle in
a window.

Unit checks in `tests/tb_core.sv` (the first cut's, on the contract's map; a preset start):

| check | what |
|---|---|
| `reset_values`, `div_hold` | reset values of the registers (CTRL 0x0010, RATIO, TSEL, row 20) and ports; `div_hold` follows `run` at the write edge |
| `row_not_valid_reads_0`, `start_refused_row_not_valid`, `start_after_all_five_fields`, `ratio_refused_row_not_valid`, `ratio_taken_stopped_start_refused`, `follower_skips_rows_not_valid` | the table's valid rule ("Table"): a field never written reads 0; a preset start and a ratio change while running to a row not valid are refused with err_row; a start after all five fields are written is taken; a RATIO write while stopped is taken and the start from it refused; the follower leaves rows not valid alone |
| `gated_write_latency`, `row_read_at_its_write_edge` | a write through a clock gate is read back from the next edge on, and a flop reading the row at its write edge takes the old value |
| `r2_rising_window` | q0 = 1 thermometers with 1..16 ones give ones − 8; three codes with bubbles |
| `r2_falling_window` | q0 = 0 with 0..15 ones at the top (stop after the falling edge) gives −8 |
| `r2_stale_ignored`, `r2_stale_filter` | samples with no divided edge change neither the e readback nor the fresh count nor the filter (INTEG, LIVE) |
| `r1_late_lowers`, `r1_early_raises`, `r1_falling_window_raises` | e = +3 repeated lowers the fine code, e = −3 raises it, e = −8 raises it by 4·Kp·8; `fine_th` is a thermometer of the code each cycle |
| `r1_late_at_bottom_code_0` | from I = 4, e = +8 (y = 4 − 4·Kp·8 < 0) gives fine code 0, not 63 |
| `r8_sd_mean_*` | with I = 20 + F/65536 (F = 0x4000, 0x5555, 0x0042, 0xE666, 0x8000, 0x0001), the mean of the fine code over 4096 cycles is within 2/4096 of I |
| `lock_after_16`, `lock_run_rules` | lock exactly at the 16th fresh in-window sample; an out-of-window sample restarts the count, stale samples neither count nor break it |
| `lol_saturated`, `lol_relock_and_clear`, `lol_code_at_end` | e = +8 on 8 fresh samples clears `locked` and sets FAULTS[0]; lock returns, the fault stays until cleared; the fine code held at 63 for 64 cycles sets FAULTS[1] |
| `wd_div_stopped`, `wd_div_clear_relock` | `div_clk` stops while locked: `fault` set, `locked` cleared (FAULTS[3]); sticky until cleared, then lock returns |
| `wd_ckr_stopped` | `ckr` stops while the reference runs: `fault`, not `locked` (FAULTS[2]) |
| `wd_ref_stopped`, `wd_ref_seen_after` | the reference and `ckr` stop, `div_clk` runs: `locked` falls and `fault` rises with no `ckr` edge; FAULTS[4] once `ckr` is back |
| `ratio_9_refused`, `ratio_21_refused` | N = 9, 21 and 0x010A are refused with err_ratio (FAULTS[8]); N, `div_p`, `div_s` kept |
| `ratio_ok_and_held_we`, `ratio_change_unlocks` | a valid N with `reg_we` held 5 cycles, its row's COARSE (TSEL) on `coarse`; a new N while locked clears `locked` and disarms loss of lock |

The loop in `tests/tb_loop.sv` (event-level: the DCO's phase is integrated between code changes
and divided edges are generated directly, no DCO clock in the simulator): reference 250 MHz;
DCO f = 6.5 GHz / (1 + (coarse + u(fine))/11), u = 1.8·(x + 0.15·(x² − x)), x = fine/63 (a
tt-like table: 6.5 GHz at code 0, 0.95 GHz at 63, fine range 1.8 coarse units with a 15 % change
of slope across it, K_fine ≈ 10 MHz/LSB at 5 GHz); divider N = 2P + S with P and S taken at each
divided edge, its first edge N + 1 DCO cycles after a hold ends with the N shown then (the
transistor divider's latency; the logic's preload shows N − 4 there); `ckr` = the reference's falling edge + 3 DCO cycles; TDC 16 × 7 ps, q0 = 0
outside the rising window, saturating.

| check | what |
|---|---|
| `cal_write_during_cal`, `cal_write_taken_at_end` | RATIO ← 15 1 ms into start-up (calibrating) reads back; after calibration the loop locks at 15 (div_p 7, div_s 1) |
| `startup_done`, `startup_no_band_fail` | calibration ends within 6 ms with no band failed (figure `startup_ms`) |
| `startup_waits_regulator` | the first band-search race starts at least 1,024 `ckr` cycles after reset though CTRL.run comes 4 cycles after it (design review P2: the regulator's vref filter is precharged at power-up and vreg settles within 0.35-0.41 us by the model bench's measurement; figure `startup_first_search_cycles`, 1,027 in the development session's run) |
| `s3_locked_low_in_cal` | `locked` never high while calibrating |
| `gain_norm_g_within_10pct` | every ratio's G, as MEAS holds it when that ratio's calibration stores its row, within 10 % of the model's K_fine/(N·fref²·τ) at the stored codes (figures `gain_g_error_max_pct`, `gain_tau_error_max_pct`); over the bus, MEAS then reads the last ratio calibrated (20) and its G and τ |
| `table_codes_in_range` | every stored fine code within 10..54, every offset within 20..50 LSB |
| `ratio_changes_all_lock` | 16 ratio changes (every ratio, far pairs 10 ↔ 20) each lock within 2 µs and stay locked 20 µs, no fault (figure `relock_worst_ns`) |
| `first_edge_within_half_period` | over those 16 changes, the first divided edge after each realigned release lies within half a DCO period of the nearest reference rising edge (figure `first_edge_worst_cycles`; without the preload it lands about four periods late) |
| `tracking_hops_hold_lock` | at N = 20 the DCO drifts 10 % slow over 600 µs (the shaped `tdr`) and back: band hops (figure `tracking_hops`), `locked` never falls, no fault; a change to 12 and back after the drift relocks |
| `rows_follow_drift_hops` | after that 10 % slow drift at N = 20, every stored row (COARSE, FINE read back) gives N·fref at the drifted DCO within 6 fine LSB (figure `rows_follow_error_max_lsb`), and at least one row hopped its coarse code |
| `research_after_2us_unlocked` | at N = 20 the DCO steps 10 % slow (1.4 bands: the fine code saturates) and later back: `locked` falls at once, STATUS[4] rises 2.0-3.0 µs after the step (figure `research_start_ns`), the loop locks within 400 µs (figure `research_lock_us`) at a lower (then higher) coarse code, no band failed, `locked` never high while searching |
| `research_rows_follow` | after that search, 20 → 10 and 10 → 20 relock within 2 µs (the search's jump was carried into the rows), and every row is within 6 LSB |
| `monitor_quiet_200_races` | no monitor flag over the locked running above (≥ 200 judged windows with the changes and hops; figures `monitor_false_flags`, `monitor_races_judged`) |
| `monitor_detects_in_one_race` | a ±0.5 % error at N = 20 and 10, onset at 4 points of a window, with the DCO pinned at its codes and with the loop held (manual; each case first waits for a re-search that the pinned DCO caused to end): the complete windows from the onset to FAULTS[5] (figure `monitor_detect_races`, worst case) ≤ 1 |
| `loop_div_stopped`, `loop_ref_stopped` | the divided clock stops (FAULTS[3]) / the reference stops (FAULTS[4]) while locked: `locked` falls, `fault` rises; after a clear the loop locks again |
| `bad_ratio_refused_running` | RATIO 9 and 21 refused while running (err_ratio), still locked at 18 |
| `write_ro_err_addr` | a write to MEAS (read-only) sets err_addr (FAULTS[10]); a clear clears it; the loop stays locked |
| `range_above_flagged`, `failed_band_ratio_refused` | a 700 MHz reference (7 GHz at N = 10, above the range): BANDFAIL = 0x7FF, err_band, divider held; a RATIO write of a failed band is refused with err_band |
| `range_below_flagged` | a 40 MHz reference (0.8 GHz at N = 20, below the range): BANDFAIL = 0x7FF (figure `range_fail_flagged` = 1 only when both are) |

## Table

A standard-cell memory of 11 rows (N = 10..20), 64 bits a row: the bits the loop's precision needs
(plan section 6, design review P3), while the register words stay 16 bits as the datasheet's map
has them.

| field | kept | why |
|---|---|---|
| coarse | 6 bits | the bank's code |
| fine | Q6.8, 14 bits | the integrator's start (its top 14 bits); the follower carries drift in 1/256 LSB |
| Kp | Q4.12, 13 bits (0 .. 1.9998) | calibrated Kp are 0.13-0.45 over the corners; a larger write keeps 1.9998 |
| Ki | Q0.16, 16 bits | the logic bench drives the filter with Ki up to 0.9 (its ΣΔ and end-code checks) |
| offset | Q8.8, 15 bits (0 .. 127.996 LSB) | a band offset is 20-55 LSB; a negative one means no hop and is kept as 0 |

Storage (design review Q2): 704 of the kit's latches (`always_latch`, DHLx1 in the flow), no
reset, written from one write register of 64 flops behind its own clock gate (opened by any table
write). Each row's field has its own gate (`cg_icg_lat`, 55 gates): the bus and the row follower
write one field (or coarse and fine) of a row at a time, and a gate a row would have to rewrite the
whole row from the write register, first reading the row's other fields into it through a read
port (a read-modify-write that takes the port from the sequencer for a cycle and adds a cycle to
every write). Timing as the flops had it: the write's condition is the gate's enable in cycle k,
the write register takes the data at edge k+1, the field's latches are open while the gated clock
is high (the first half of cycle k+1) and close on its falling edge, so the row reads the new
value from edge k+1 on; the write register changes only at rising edges, so it is stable while a
latch closes (the logic bench's `rr_gated_write_latency`, `rr_row_read_at_its_write_edge`).

Valid rule and reset (design review Q5): the latches have no reset, so each row and field has a
valid bit (55 resettable flops, D = 1, clocked by the field's gate: set by its first write). A row
is valid when all five fields are: calibration stores all five; the bus writes one a write. A
field never written reads 0 over the bus; the sequencer's port gives coarse 32 and fine 32.0 for a
coarse or fine never written (the stopped loop's codes at the ports), and its Kp, Ki and offset are
used only from valid rows. Refused with err_row (FAULTS[11], sticky, cleared by CTRL[2], not in
the `fault` port), nothing else changing: a CTRL write that starts the loop from the table (run
rising with cal = 0: a preset or manual start) while RATIO's row is not valid, and a RATIO write
while running outside calibration to a row not valid (judged after err_ratio and err_band). A
RATIO write while stopped or during calibration is taken. The row follower's writes to a row not
valid are dropped. Every bit with a reset value or set by hardware (CTRL, RATIO, TSEL, MSEL, MEAS,
faults, error bits, the valid bits, the live copy) is the kit's resettable flop behind its gate.
Each gate's SE input is the reset, so the gates pass the clock while the reset is held: a
simulator whose reset is low from time 0 has no falling edge and loads a reset only at a clock
edge (the logic bench, the model, d_cosim); the silicon's asynchronous reset does not need it. The
logic bench runs its core and loop checks twice, from Verilator's zero start and from its random
reset (`--x-initial unique`, `+verilator+rand+reset+2 +verilator+seed+1`; checks `rr_*`), with the
same figures.

Reads: the bus's port by TSEL and the sequencer's by one row index (the programmed ratio's row
while stopped, the target row at a change, else the follower's row). Each costs about 1,000 ASAP7
cells (the flow's synthesis with that port tied to row 0: the sequencer's 1,027, the bus's 1,092).
One port shared by the bus and a ratio change (plan section 6) is not built: the sequencer reads
its port in most states and the target row in the cycle of the change without waiting, so the bus
could take the port only with the sequencer waiting for it (pending `logic_size`). The running
ratio's row has a live copy (68 bits, flops behind five gates, one a field, and one for its row
index), written with the row, so no loop path reads the table through an 11-way multiplexer.
MEAS keeps K_fine, G, τ and the calibration's fine code of the last calibration only (plan section
6), with the ratios they belong to (MEAS 4, 5).

## Size (open: logic_size)

ASAP7 cells after the flow's synthesis (ORFS `synth`, area script, RVT+LVT+SLVT): **12,810 cells,
1,615 µm²** (run S-6: commit 498e64b, `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk synth`,
one core, 2026-12-23, development session), of which the kept read multiplexer `reg_rmux` is 466;
against the plan's 3,000. Storage: 704 latches (DHLx1, the table), 96 clock gates (ICGx1), 1,108
resettable flops (DFFASRHQNx1) and 64 flops without reset (the table's write register), 1,172
flops in all against 1,877 in S-3. The kit's flops have only QN: about 2,200 of the cells are
inverters (INVx1). Recorded attempts: S-3 16,501 cells (the first rework: the bus read kept as a
module, the tracker's registered thresholds; commit 0b57ab2), S-4 14,717 (the table in latches
behind gates, the held groups in regs behind gates; commit f692d3c), S-5 14,843 (the lean
datapath alone: gates in the other modules, one serial multiplier-divider for calibration and the
row follower, narrower registers; commit f3dd9cb), S-6 12,810 (both).

By module with hierarchy kept (a copy of the configuration on the lean datapath's branch, this
session, the table there still in flops): regs 6,952 (with the table's two read ports, about
1,000 cells each), sequencer 2,842
(3,833 and udiv's 408 before), gain_norm 1,792, pi_filter 1,491, tracker 1,194, reg_rmux 467,
band_search 276, race_counters 268, lock_detect 183, therm_dec 141, sync2 130, watchdog 112,
tdc_decode 74, freq_monitor 68, div_ctrl 19. 3,000 cells would need the table's storage and ports
out of standard cells or shared (one port), the loop filter's and tracker's arithmetic narrower,
and the flops' inverters absorbed: not reached in three recorded attempts; `logic_size` stays in
`signoff/pending` with these figures.

## Design failures met while building this logic (for docs/failures.md)

- A ratio change right after a re-search missed its row (this issue, the first version of P1's
  one-cycle change): at N = 20 the DCO stepped 10 % fast, the ratio was searched again, and the
  logic bench wrote RATIO 18 as soon as 20 locked; the follower's sweep carrying the search's
  jump (1.4 bands) into every row was still running, row 18 was loaded uncarried, and the loop
  did not lock within 2 µs (the bench's next four checks failed). Fix: a change waits for its row
  only when the sweep in progress carries 2 LSB or more into it (the follower does that row
  next); a slow drift's sweep is not waited for. Logic bench 55 passed after it.
- The serial multiplier-divider in `gain_norm` first took the FLL estimate's multiplicand as a
  constant for KS = 11 (this issue's rewrite, caught by a side-by-side bench of the old and new
  module on random stimulus with KS = 8 before it was committed): it is formed from KS.
- A 25 MHz limit cycle of the saturated 4·Kp (`pi_filter`): docs/failures.md, 74.

- The fine code going to 63 where it should clamp at 0 (`pi_filter`), the tracker hopping back
  and forth at wide band offsets and the first hops losing lock at ss with doubled wires
  (`tracker`): docs/failures.md, 66-68.

- Loop gains without the loop's delay (second pass): G·Kp = 0.1775, G·Ki = 0.00547 were designed
  on a loop whose code moved the divided edge one reference cycle earlier than it does; the C++
  model measured 13.5-14.1 MHz and 1.30-1.35 dB after calibration. Fix: Kp, Ki per N on the
  model's sampled loop with a = 1/2 + 2.5/N + 0.013 ("Loop gains"); 9.99-10.08 MHz, 1.23 dB
  (`lomvar_model --task all`, tests/cases/model_tt, 2026-12-20, development session).
- No relock after a 100 °C ramp (second pass): only the running ratio followed the drift; at a
  change the drift was carried to the target row and moved by at most three bands, so 20 → 10
  at 2.5 GHz hot started one band off and never locked, and nothing searched again. Fix: the row
  follower (every row follows, hopping its own bands, up to seven a sweep) and the re-search
  after 2 µs unlocked; model: relock_ramp_max_ns 1e9 → 780 ns over 110 pairs.
- Drift scaled by K_fine (second pass): d·Kc[N]/Kc[N'] uses each row's slope at its
  calibration code; the fine bank's slope changes ±15 % across its range (loop bench), so after
  a 10 % drift rows were 8-13 LSB off. Scaling by N/N'·OFFSET[N']/OFFSET[N] instead took the
  coarse step's growth with the code (offsets 30.8-32.8 LSB in the model's tt case) for a fine
  step change and made the model's ramp relock worse (1,229 ns against 920 ns). Fix: d·N/N'
  (period linear in load, the same fine step at every band); rows within 3.3 LSB in the loop
  bench (what is left is the slope change between the rows' positions in their bands), ramp
  relock 780-808 ns in the model.
- No relock within 2 µs after the 100 °C ramp on the real corner tables (third pass): 20-29 of
  110 pairs timed out at tt/ss/ff, and one or two hops at N = 20 lost lock during the ramp.
  Causes (diagnostics in a copy of the model under build/h9, rows read back against the tables'
  true lock codes): (1) the ramp moves the slow codes more than N/N' says (rows 10-12 16-40 LSB
  off); (2) the loop's move after a change to a row that was off was carried into every row as a
  drift, spoiling rows that were right (and a re-search's jump likewise); (3) the band offsets
  shrink hot, so hops at N = 20 missed by 4.5-7.5 LSB and lost lock; (4) at ff a 0.735 → 0.665 V
  step needs nine bands, the follower stopped at seven. Fix: the slow-drift scaling X[n] = n^1.40,
  the 512-cycle window after a change that writes the row only, the tracker's learned offset
  correction (1.5 oc), fifteen bands. Model (`lomvar_model --task all`, the CI run's tt/ss/ff
  tables copied to build/h9, 2026-12-20, development session), tt/ss/ff: relock_ramp_max_ns
  1e4/1e4/1e4 (20/25/29 time-outs) → 1,151/769/1,712; ramp lock losses 1/0/2 → 0/0/0;
  relock_supply_max_ns 1e4/1,941/1e4 (2/0/37 time-outs) → 1,900/1,167/1e4 (0/0/7). Open: at ff
  the 0.735 → 0.665 V step (nine bands at N = 10) leaves rows 10-19 10-40 LSB off (the offsets
  change with the supply too); their first visits still time out into a re-search.
- Lock codes in the hop zone at ss-like numbers (second pass, the model's finding): with k_s =
  14 and a fine range of 1.5 coarse units a lock code reached 54.5, beyond the tracker's 53.55.
  Fix: k_s = 11, lock codes in 11 .. 11 + 63/1.5 = 53. The loop bench at fr = 1.5
  (`build/rtl/tests/obj/tb +loop +fr=1.5`, 2026-12-20, development session) stored lock codes
  14.3 .. 46.6 and passed all 21 of its loop checks.
- A ratio change 4 µs after a supply step (model, 0.735 → 0.665 V): the model took `locked`,
  still high in the few cycles before the loss of lock is detected, as the relock and wrote
  20 → 10 while the re-search of 20 ran; the first version ended the search at the write and
  started 10 from its row as last followed (at 0.735 V), which missed and was searched again.
  Fix in the logic: a RATIO write waits for the search's end, and the search's jump is carried
  into every row at its end (RS_END), not only after the next lock. The pair still takes one
  search (about 110 µs, a model time-out at 10 µs); see the report for the model's side.

- Watchdog (b) at lock: its reference toggle flipped on the reference's rising edge, where a
  locked divided edge also sits; `div_clk` sampled it as it changed and read "no reference" for 4
  cycles: a false FAULTS[4] that killed lock. Fix: the toggle flips on the falling edge. The same
  for watchdog (a), which took `div_tog` on the rising edge (false FAULTS[3] at lock): it takes it
  on the falling edge. Both were latent in the first cut, whose unit bench put the divided edge
  0.2 ns after the reference. Also (b) counted stale synchronizer values after each divider
  release, and aliased in calibration: it skips three divided edges after a release and counts
  only while the divider is watched.
- Calibration lock at N = 20 never pulled in: from fine k_s = 14 the DCO was 30 LSB fast, 35 TDC
  LSB a cycle; the saturated TDC read +8 and −8 about equally and the integrator wandered. Then
  with Kp = 0.25 and G = 1.2 the saturated step (4·Kp·8·G = 9.6 LSB) limit-cycled across the span.
  Fix: a two-race estimate of the lock code before closing, and calibration gains Kp 1/8, Ki 1/128.
- G from walk times over a fixed 12 LSB read 9 % high at N = 20 (5-cycle walks overshoot the
  level by up to 2G). Fix: the walk's actual e span over its cycles; worst error now 2.4 %.
- The band offset measured at the lock code was 5 LSB short for hops at the fine range's ends
  (15 % slope change): a hop saturated the TDC for 8 samples (loss of lock). Fix: measure the
  pair (b, 48) / (b+1, 16) where hops land; and the fine code moves in the hop's edge with the
  coarse code (it lagged one cycle: a phase hit of one band for a cycle).
