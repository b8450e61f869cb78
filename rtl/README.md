# rtl/: Lomvar's loop logic (first cut)

Synthesisable SystemVerilog, one module a file, no `initial` and no delays in design code, one
clock per `always` block. It is read by Verilator (lint `-Wall` clean) and by Yosys through
`read_slang`. The plan is `architecture.md` sections 1, 3, 5 and 6; the findings it answers are the
design review's R1, R2, R6, R7, R8 and R12.

## Modules

| module | file | what it does |
|---|---|---|
| `lomvar_core` | `lomvar_core.sv` | the top: ports of plan section 6, reset synchronizers, the `div_clk` freshness toggle, the registered thermometer, the asynchronous gating of `locked` and `fault` |
| `tdc_decode` | `tdc_decode.sv` | takes `tdc_q` and the freshness toggle at each `ckr` edge; e = ones − 8 when q0 = 1, e = −8 when q0 = 0; `fresh` |
| `pi_filter` | `pi_filter.sv` | y = I − Kp·e, I ← clamp(I − Ki·e); 4·Kp while \|e\| = 8; 16 fractional bits; first-order error-feedback ΣΔ on frac(y) every `ckr` cycle; fine code clamped to 0..63 |
| `therm_dec` | `therm_dec.sv` | 0..63 → 63-bit thermometer (th[i] = code > i) |
| `lock_detect` | `lock_detect.sv` | lock after 16 consecutive fresh samples with \|e\| ≤ 2; loss of lock (\|e\| = 8 on 8 fresh samples, or the fine code at 0 or 63 for 64 cycles) once armed; disarmed after a start or ratio change until the first lock or 500 `ckr` cycles (2 µs, R6) |
| `regs` | `regs.sv` | the register map below; writes synchronous to `ckr`; sticky faults and error bits |
| `div_ctrl` | `div_ctrl.sv` | `div_p` = N >> 1, `div_s` = N & 1, `div_hold` = not running |
| `watchdog` | `watchdog.sv` | (a) reference-clocked: `ckr` or `div_clk` missing for 4 reference cycles while running (R7); (b) `div_clk`-clocked: no reference edge for 4 divided cycles (stopped reference, so stopped `ckr`); clear handshakes |
| `sync2` | `sync2.sv` | two-flop synchronizer; also the reset synchronizer of the `ckr` and `ref` domains |
| `lomvar_cosim` | `cosim/lomvar_cosim.sv` | `lomvar_core` behind one input vector `vin[40:0]` and one output vector `vout[92:0]` (map below) |
| `lomvar_cosim_vlng` | `cosim/lomvar_cosim_vlng.v` | the top that `ngspice vlnggen` compiles: `vin`/`vout` cut into words of ≤ 31 bits (see "d_cosim") |

The two cosim wrappers stay out of `rtl/*.sv`, so `read_slang rtl/*.sv` elaborates `lomvar_core`
as the only top.

Not built (plan sections 4 and 5, next issues): band search and the race counters, gain
normalization, tracking (band hopping), the frequency monitor, the start-up sequencer, the per-ratio
code tables, and the realigning divider restart on a ratio change (P, S loaded at the divider's
terminal count). Nothing stands in for them: the coarse code is the preset register.

A rule for the sequencer when it is built (second review of the plan, case S3): calibration locks
use an internal lock signal; the `locked` port stays low through start-up and through any later
band search, until the loop locks at the programmed ratio. Today `locked` follows the lock
detector, which is right only because the loop runs at the programmed ratio alone.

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
| `coarse` | out | 6 | coarse code (preset register) |
| `fine_th` | out | 63 | fine thermometer, flops; `fine_th[i]` = fine code > i |
| `div_p`, `div_s` | out | 4, 1 | N = 2P + S |
| `div_hold` | out | 1 | high while not running; falls at the `ckr` edge that sets `run` |
| `locked` | out | 1 | lock (gated asynchronously by the watchdogs) |
| `fault` | out | 1 | any sticky fault (loss of lock, watchdogs), asynchronous OR |

Control sense (R1): a higher code adds load and lowers the DCO frequency; a late divided edge
(e > 0) lowers the fine code.

## Clocks, resets, crossings, latency

- `ckr` domain: filter, lock, registers. Reset released two `ckr` edges after `rst_n` rises.
- `ref` domain: watchdog (a). Reset released two `ref` edges after `rst_n` rises.
- `div_clk` domain: the freshness toggle `div_tog` and watchdog (b). They take the raw `rst_n`:
  `div_hold` is high from reset until `run` is set, so `div_clk` is stopped when the reset releases.
  Watchdog (b)'s counter is also reset while `div_hold` is high.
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

## Register map (`reg_addr`, 16-bit data)

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | RW | [0] `run`: release the divider and close the loop from the presets (the integrator holds the preset fine code while the loop is open). [1] `manual`: with `run`, the divider runs but the loop stays open, codes at the presets (no lock detection). [2] write 1: clear the sticky faults and error bits (reads 0) | 0 |
| 0x1 | RATIO | RW | [4:0] N, 10..20. A write of any other 16-bit value is refused: N is kept and STATUS.err_ratio set. A different N while running clears `locked` and disarms loss of lock (R6) | 20 |
| 0x2 | COARSE | RW | [5:0] preset coarse code, driven on `coarse` | 32 |
| 0x3 | FINE | RW | [5:0] preset fine code (integer), loaded into the integrator while the loop is open | 32 |
| 0x4 | KP | RW | Kp, unsigned Q4.12 (fine LSB per TDC LSB; 0..15.9998, step 2.44e-4). 4·Kp is used while \|e\| = 8 | 0x0400 (0.25) |
| 0x5 | KI | RW | Ki, unsigned Q0.16 (0..0.99998, step 1.53e-5) | 0x0800 (1/32) |
| 0x6 | STATUS | RO | [0] `locked` (port) [1] `fault` (port) [2] loop closed (run & !manual) [3] loss of lock armed [4] fault: \|e\| = 8 on 8 fresh samples (sticky) [5] fault: fine code at an end for 64 cycles (sticky) [6] watchdog: `ckr` missing [7] watchdog: `div_clk` missing [8] watchdog: reference missing (sticky in their own domains, seen through sync2) [9] err_ratio: a ratio write was refused (sticky) [10] err_addr: a write to a read-only or unused address (sticky) [11] `div_hold` | 0x0800 after reset |
| 0x7 | FINE_RB | RO | [5:0] fine code at the DCO; [13:8] integer part of the integrator | |
| 0x8 | INT_FRAC | RO | [15:0] fraction of the integrator (Q0.16) | |
| 0x9 | COARSE_RB | RO | [5:0] coarse code at the DCO | |
| 0xA | E_RB | RO | [4:0] e of the last fresh sample (two's complement, −8..+8); [5] the last sample was fresh; [15:8] count of fresh samples, modulo 256 | |
| 0xB..0xF | — | — | read 0; a write sets err_addr | |

Faults are sticky until a CTRL write with bit 2. A watchdog fault keeps `locked` low until it is
cleared and lock is found again; after a loss-of-lock fault, `locked` comes back on its own after
16 good samples while `fault` stays set.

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
rtl/tests/run.sh           # every unit check; last line "N passed, M failed"; exit 1 on any failure
rtl/cosim/build.sh         # ngspice vlnggen -> build/rtl/cosim/lomvar_cosim_vlng.so
rtl/cosim/smoke.sh         # ngspice runs rtl/cosim/smoke.sp on it; prints cosim_ok = 1
yosys -p "read_slang rtl/*.sv; synth -top lomvar_core"
```

`run.sh` runs, in order: Verilator lint of the core and of the cosim wrappers, the Yosys read and
generic synthesis (it prints `yosys_cells`), the unit bench `tests/tb_core.sv` (Verilator
`--binary --timing`, no randomness), and the cosim build and smoke run. It prints `failures = M`
for signoff before its last line. Products go to `build/rtl/` (one core: `--build-jobs 1`, make -j 1).

Unit checks in `tests/tb_core.sv`:

| check | what |
|---|---|
| `reset_values`, `div_hold` | reset values of the registers and ports; `div_hold` follows `run` at the write edge |
| `r2_rising_window` | q0 = 1 thermometers with 1..16 ones give ones − 8; three codes with bubbles |
| `r2_falling_window` | q0 = 0 with 0..15 ones at the top (stop after the falling edge) gives −8 |
| `r2_stale_ignored`, `r2_stale_filter` | samples with no divided edge change neither the e readback nor the fresh count nor the filter |
| `r1_late_lowers`, `r1_early_raises`, `r1_falling_window_raises` | e = +3 repeated lowers the fine code, e = −3 raises it, e = −8 raises it by 4·Kp·8; `fine_th` is a thermometer of the code each cycle |
| `r8_sd_mean_*` | with I = 20 + F/65536 (F = 0x4000, 0x5555, 0x0042, 0xE666, 0x8000, 0x0001), the mean of the fine code over 4096 cycles is within 2/4096 of I |
| `lock_after_16`, `lock_run_rules` | lock exactly at the 16th fresh in-window sample; an out-of-window sample restarts the count, stale samples neither count nor break it |
| `lol_saturated`, `lol_relock_and_clear`, `lol_code_at_end` | e = +8 on 8 fresh samples clears `locked` and sets the fault (source bit 4); lock returns, the fault stays until cleared; the fine code held at 63 for 64 cycles does the same (bit 5) |
| `wd_div_stopped`, `wd_div_clear_relock` | `div_clk` stops while locked: `fault` set, `locked` cleared (bit 7); sticky until cleared, then lock returns |
| `wd_ckr_stopped` | `ckr` stops while the reference runs: `fault`, not `locked` (bit 6) |
| `wd_ref_stopped`, `wd_ref_seen_after` | the reference and `ckr` stop, `div_clk` runs: `locked` falls and `fault` rises with no `ckr` edge; status bit 8 once `ckr` is back |
| `ratio_9_refused`, `ratio_21_refused` | N = 9, 21 and 0x010A are refused with err_ratio; N, `div_p`, `div_s` kept |
| `ratio_ok_and_held_we`, `ratio_change_unlocks` | a valid N with `reg_we` held 5 cycles; a new N while locked clears `locked` and disarms loss of lock |
