# Lomvar per-tile clock IP: datasheet

Lomvar is an all-digital PLL built around a time-to-digital converter (TDC), for one tile of a
many-tile accelerator, on the ASAP7 predictive FinFET kit. From a 250 MHz reference it gives 2.5 to
5.0 GHz in 250 MHz steps (N = 10..20), with a 10 MHz loop bandwidth, band search and gain
normalization at start-up, ratio changes within microseconds and a continuous frequency monitor.
It is a pre-layout design: the analog blocks are transistor netlists with a wire load on every
local net, the logic is synthesisable SystemVerilog taken through the ASAP7 OpenROAD flow.

Every figure names the run that made it; the runs are listed at the end ("Runs"). A figure from the
C++ loop model is a simulation of the measured blocks, not of transistors; the jitter is an
estimate (see "Jitter by source"). Rows the design does not meet yet are printed as such, with their
best figure and the reason; `signoff/pending` holds each of them.

| | |
|---|---|
| reference | 250 MHz |
| output | 2.5 to 5.0 GHz in 250 MHz steps (N = 10..20), into 20 fF; the DCO spans 0.92-6.26 GHz at ss and 2.20-9.69 GHz at ff (wires = 1, run R-11) |
| loop bandwidth, peaking | 9.67-10.86 MHz, at most 1.30 dB at every corner and both wire loads, after gain normalization (model, run R-11) |
| integrated jitter, 10 kHz-100 MHz at 5 GHz, tt | 4.03 ps rms (an estimate, the DCO's regulator's line included; 4.44 ps with wires doubled; run R-11) |
| duty cycle with mismatch | 45.87-54.26 % (mean -+ 3 sigma) over every corner and both wire loads at the codes the loop runs and vdd 0.665 / 0.70 / 0.735 V (run R-11; section 4) |
| relock after a ratio change | at most 175.9 ns after calibration and 184.3 ns after a 70 mV supply step (worst of 110 pairs a corner, every corner and wire load; run R-11); after the 100 C ramp at most 1.08 us (wires = 1) and 1.12 us (wires = 2), both at ff (section 4) |
| start-up with calibration | 3.4 ms for all 11 ratios |
| power at 5 GHz, tt | 0.576 mW analog with the DCO's regulator (the whole transistor loop locked, run R-11; section 5); the logic not measured routed on the present logic (run FT-1 stopped in detailed route), 1.48 mW on the logic of commit 1c4371b (run FL-4) |
| frequency monitor | flags a 0.5 % error within one 8.19 us race; no false flag seen |
| supply, temperature | 0.70 V +- 5 %, -40 to 125 C, the ASAP7 predictive FinFET kit; the DCO runs from its own regulator (section 11), which takes `vref` = 0.62 V +- 1 % from the chip |

## 1. Block view and ports

```
             +---------------------------- lomvar (analog, spice/lomvar.sp) -----------------------+
 ref 250M ---+--> TDC start          TDC: 16 inverters + 16 sense-amplifier flops --q[15:0]--> logic |
             |    TDC stop <--- div <-- DIV: TSPC 2/3 prescaler + P/S counters <--ckd--+           |
             +--> RETIME: D = /ref, CK = ckd --> ckr (logic clock)                      |           |
 logic (lomvar_core) --coarse[5:0], fine_th[62:0]--> DCO: 3-stage ring, 6-bit C bank -+--ph0--> OBUF --> clk_out
             +------------------------------------------------------------------------------------+
```

The IP is two views joined by 93 nets: the analog macro `lomvar` (`spice/lomvar.sp`) and the logic
`lomvar_core` (`rtl/`). A user of the IP sees these ports:

| port | dir | view | what | timing |
|---|---|---|---|---|
| `ref` | in | both | 250 MHz reference, rail to rail | 4.000 ns period; noise assumed at a -150 dBc/Hz floor (section 10) |
| `clk_out` | out | analog | 2.5-5.0 GHz output clock, N x 250 MHz, into 20 fF | duty 45.87-54.26 % with mismatch at the codes the loop runs, every corner, supply and wire load (run R-11; section 4) |
| `rst_n` | in | logic | asynchronous reset, active low | released into `ckr` and `ref` through two flops each (two edges) |
| `ckr` | out | both | the register clock: `ref`'s falling edge retimed by the DCO (about 2.0 ns + 2 DCO periods after `ref` rises) | 4 ns mean period; a cycle can be one DCO period short during band search, so the logic is timed at 2.5 ns (section 6) |
| `reg_we`, `reg_addr[3:0]`, `reg_wdata[15:0]` | in | logic | register write, taken at the `ckr` rising edge where `reg_we` is high | synchronous to `ckr`: valid from 0 to 1,000 ps after the `ckr` edge (the flow's constraint) |
| `reg_rdata[15:0]` | out | logic | combinational read of `reg_addr` | the flow's constraint: valid 1,000 ps before the next `ckr` edge, so 500 ps from `reg_addr` at 2.5 ns (section 6) |
| `locked` | out | logic | lock at the programmed ratio (never during calibration); gated asynchronously by the watchdogs | changes on `ckr`; falls without `ckr` on a watchdog fault |
| `fault` | out | logic | any sticky fault (loss of lock, monitor, watchdogs) | as `locked` |
| `vdco`, `vtdc`, `vdiv`, `vret`, `vbuf`, `vss` | supply | analog | 0.70 V +- 5 % each (one pin a block so each block's power can be read); `vdco` feeds the DCO's regulator, which makes the DCO's own supply (section 11) | `vdco` rises from 0 V to its value within 1.7 us, or else `vref` has stood at its value for 5.3 ms before `vdco` rises: a slower ramp never closes the regulator's precharge and calibration fails (section 11) |
| `vref` | in | analog | the regulator's reference, 0.620 V (1 % low at ss, 1 % high at ff), from the chip; filtered inside the regulator at 320 Hz | at its value for 5.3 ms (8 of the filter's time constants at ss) before `vdco` rises, or rising with a `vdco` ramp of 1.7 us or less and within 0.2 mV of its final value when the precharge opens; then held (section 11) |

The 93 nets between the views (`tdc_q[15:0]`, `div_clk`, `coarse[5:0]`, `fine_th[62:0]`, `div_p[3:0]`,
`div_s`, `div_hold`, `ckr`) are internal; their meaning and timing are in `rtl/README.md` ("Ports of
lomvar_core", "Clocks, resets, crossings, latency") and the analog block notes (`docs/dco.md`,
`docs/tdc.md`, `docs/div.md`).

## 2. Registers

Writes are taken at the `ckr` rising edge where `reg_we` is high; reads are combinational. Every
write is idempotent (holding `reg_we` over several cycles is harmless). The map is the interface
contract of `lomvar_core`.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | RW | [0] `run`. [1] `manual`: the divider runs, the loop is open at the table codes of RATIO. [2] write 1: clear sticky faults and error bits (reads 0). [3] `cal`: when `run` rises with `cal` = 1, start-up (band search, lock, gain normalization for N = 10..20, each row stored) runs, then the loop runs at RATIO; with `cal` = 0 the loop starts at RATIO from its row as written ("preset start": divider released at that `ckr` edge, integrator at FINE); refused with err_row, nothing changing, while that row is not valid (below). [4] `track_en` (tracking on). [5] write 1: recalibrate the running ratio (optional in the contract: not built, no effect, reads 0) | 0x0010 |
| 0x1 | RATIO | RW | [4:0] N 10..20. Refused (N kept) with err_ratio outside 10..20 (any 16-bit value), with err_band when band_fail[N] is set, and while running outside calibration with err_row when row N is not valid (in that order). A different N while running is a ratio change; a write during calibration is taken into RATIO and acted on at the end of calibration | 20 |
| 0x2 | TSEL | RW | [4:0] table row 10..20 that 0x3..0x8 address (a row outside 10..20 is refused with err_addr, the row kept); [7:5] which measured value MEAS reads | 20 |
| 0x3 | COARSE | RW | coarse code of row TSEL, [5:0] | none (reads 0 until written) |
| 0x4 | FINE | RW | fine code of row TSEL: [5:0] integer, [15:8] fraction (1/256); the integrator starts here | none (reads 0 until written) |
| 0x5 | KP | RW | Kp of row TSEL, unsigned Q4.12 fine LSB per TDC LSB; 4·Kp while \|e\| = 8; a row keeps 13 bits (0 .. 1.9998: calibrated values are 0.13-0.45), a larger write keeps 0x1FFF and reads back so | none (reads 0 until written) |
| 0x6 | KI | RW | Ki of row TSEL, unsigned Q0.16 | none (reads 0 until written) |
| 0x7 | OFFSET | RW | band offset of row TSEL, Q8.8 fine LSB (no hop while 0); a row keeps 15 bits (0 .. 127.996 LSB): a negative write (no hop) keeps 0 and reads back 0 | none (reads 0 until written) |
| 0x8 | MEAS | RO | of the last calibration (not of row TSEL), by TSEL[7:5]: 0 K_fine as a divided-count difference over 2^14 cycles at the lock code −8 and +8; 1 G, Q4.12 TDC LSB per fine LSB per reference cycle; 2 τ, ps Q8.8; 3 the fine code at calibration, Q6.8; 4 the ratio whose G MEAS 1 holds (the last ratio calibrated or searched again); 5 the ratio whose K_fine, τ and fine code MEAS 0, 2, 3 hold (the last ratio calibrated in full); 6, 7 read 0 | 0 |
| 0x9 | STATUS | RO | [0] `locked` port [1] `fault` port [2] loop closed [3] loss of lock armed [4] calibrating [5] calibration done [6] ratio change in progress (to the new lock or 2 µs) [11] `div_hold` as the last `ckr` rising edge took it | |
| 0xA | FAULTS | RO | sticky: [0] lock: \|e\| = 8 on 8 fresh samples [1] lock: fine code at an end for 64 cycles [2] watchdog `ckr` [3] watchdog `div_clk` [4] watchdog reference [5] monitor [8] err_ratio [9] err_band [10] err_addr (a write to 0x8..0xF, or a bad TSEL row) [11] err_row (a preset or manual start, or a ratio change, to a row not valid) | 0 |
| 0xB | BANDFAIL | RO | [10:0] band_fail for N = 10..20 (bit N − 10); cleared when a calibration starts | 0 |
| 0xC | MONCNT | RO | [11:0] the last judged window's divided count, wrap bit in [11]; [15:12] windows judged, modulo 16 | 0 |
| 0xD | LIVE | RO | [5:0] fine code at the DCO, [13:8] coarse code at the DCO | |
| 0xE | INTEG | RO | integrator, [13:0] Q6.8 | |
| 0xF | E_RB | RO | [4:0] e of the last fresh sample (two's complement), [5] last sample fresh, [15:8] fresh samples modulo 256 | |

Faults are sticky until a CTRL write with bit 2. A watchdog fault keeps `locked` low until it is
cleared and lock is found again; after a loss-of-lock fault, `locked` comes back on its own after
16 good samples while `fault` stays set. The error bits are not in the `fault` port.

The table's rows (0x3..0x7) are latches without reset (design review Q5): each row and field has a
valid bit, set by the field's first write after reset; a row is valid once all five fields are
written (calibration stores all five). A preset or manual start and a ratio change while running
are refused with err_row while the row is not valid; a RATIO write while stopped or during
calibration is taken. The row follower leaves rows not valid alone. While RATIO's coarse or fine
code was never written, the ports show coarse 32 and fine 32.0.

Where the contract had to be read (nothing was bent): a RATIO write during calibration is taken
into RATIO at once (it reads back) and acted on at the end; if RATIO's band failed at the end of
calibration, err_band is set and the divider stays held (NORUN) until a RATIO write names a good
band. Table writes during calibration take effect at once (a row being calibrated is overwritten
at its end). The reference count of the race runs on `ckr` (the contract allows `ref` or `ckr`).

## 3. Sequences

**Start-up with calibration** (CTRL = run | cal | track_en, the usual start): after reset, write
RATIO, then CTRL. For each N = 10..20 the logic searches the band (11 or 12 races of 8.19 us:
six of successive approximation and five final races whose majority is kept), measures the fine
gain, the band offset and the loop gain G with the TDC's step, sets Kp and Ki for a 10 MHz
bandwidth, and stores the row; then it runs at RATIO as a ratio change. `locked` stays low until
the loop locks at RATIO (design review S3). Calibration time (model, every corner, both wire
loads): 3.404-3.408 ms at every corner and both wire loads (run R-11). A ratio whose band fails (the reference outside the DCO's range) is flagged in
BANDFAIL; RATIO then refuses it (err_band) and the divider stays held until a RATIO write names a
good band.

**Preset start** (CTRL = run with cal = 0): the loop starts at once from the row of RATIO as
written (COARSE, FINE, KP, KI, OFFSET), for a system that saved its table. The whole transistor
loop locks from a preset row with a saturating phase error in 133.13 ns (wires = 1) and 125.22 ns (wires = 2) at tt, from a first divided edge 350 ps early (run R-11) (section 4, row lock).

**Ratio change** (a RATIO write while running): `locked` falls at the write; at the next `ckr`
edge the new ratio's row is loaded as the row follower keeps it (carried for the drift since
calibration; nothing is computed at the change, design review P1), the divider changes with a
realigning hold whose first period is N − 4, so the first divided edge at the new ratio lands on
its reference edge (N2), and the loop closes from the new code. Relock over all 110 ordered pairs
of N = 10..20 from the DCO's true phase (the model bench, run R-11), least / median / most:

| corner | after calibration, wires = 1 | wires = 2 | after a 100 C ramp, wires = 1 | wires = 2 |
|---|---|---|---|---|
| tt | 84 / 120 / 164 ns | 83 / 112 / 148 ns | 84 / 124 / 761 ns | 83 / 124 / 588 ns |
| ss | 83 / 108 / 149 ns | 83 / 108 / 140 ns | 83 / 108 / 417 ns | 83 / 104 / 592 ns |
| ff | 83 / 128 / 176 ns | 83 / 116 / 165 ns | 84 / 130 / 1,077 ns | 84 / 126 / 1,125 ns |

The least, 83 ns, is the lock detector's 16 samples and the loop's delay. The specification's
limit is 2 us (section 4); the calibrated loop before this change took 296 / 484 / 661 ns at tt
(design review N2). After the supply steps 0.665 <-> 0.735 V (the DCO on its regulator) every
pair relocks within 197 / 157 / 236 ns at tt / ss / ff (wires = 1) and 169 / 149 / 196 ns (wires =
2), no time-out. After the ramp, changes into and out of N = 10 are the slowest: the stored rows
lag the ring's drift there and the change's pull-in takes them (`docs/failures.md` 92). The monitor ignores windows until the new
lock or 2 us after the write (section 8, blind windows).

**Tracking** (track_en): while locked, the integrator in the outer 15 % of the fine range for 256
cycles hops the coarse band by one, with the learned offset; the stored rows follow the running
ratio's drift. A loss of lock of 2 us at the programmed ratio starts a re-search of that ratio
(about 113 us in the loop bench).

**Faults**: sticky until a CTRL write with bit 2: loss of lock (|e| = 8 on 8 fresh samples, or the
fine code at an end for 64 cycles), the monitor, and three watchdogs (a missing `ckr` or divided
clock for 4 reference cycles, a missing reference for 4 divided cycles).

## 4. The specification's rows

Every row of the specification at every corner it names: its limit, the figure at wires = 1 (the
specification's wire load) and at wires = 2 (every local net's wire load doubled, the
specification's rerun), the margin (the distance to the limit on the passing side, in the row's
unit; negative is a miss) and how it moved. The corners are tt (0.70 V, 25 C), ss (0.665 V, 125 C)
and ff (0.735 V, -40 C), with the ideal passives spread +-15 % (section 10).

<!-- margins:begin -->
<!-- generated by docs/margins.py from runs R-11 (wires = 1) and R-11 (wires = 2); edit the script, not the table -->
| row | limit | corner | wires = 1 (R-11) | margin | wires = 2 (R-11) | margin | margin moved |
|---|---|---|---|---|---|---|---|
| lock | >= 1 | tt | 1 | 0 | 1 | 0 | +0 |
| power | <= 32 mW | tt | 0.5761 | 31.42 | 0.5901 | 31.41 | -0.014 |
| model_relock | <= 20 % | tt | 3.842 | 16.16 | 4.008 | 15.99 | -0.1665 |
| model_relock | <= 20 % | ss | 0.01427 | 19.99 | - | - | - |
| model_relock | <= 20 % | ff | - | - | - | - | - |
| model_trajectory | <= 20 % | tt | 1.077 | 18.92 | 1.003 | 19 | +0.07385 |
| model_trajectory | <= 20 % | ss | 1.54 | 18.46 | - | - | - |
| model_trajectory | <= 20 % | ff | - | - | - | - | - |
| flow_failures | <= 0 | tt | - | - | - | - | - |
| flow_setup | >= 0 ns | tt | - | - | - | - | - |
| flow_hold | >= 0 ns | tt | - | - | - | - | - |
| flow_violations | <= 0 | tt | - | - | - | - | - |
| bw_low | >= 8 MHz | tt | 9.764 | 1.764 | 9.675 | 1.675 | -0.08884 |
| bw_low | >= 8 MHz | ss | 10.1 | 2.104 | 10.66 | 2.661 | +0.5563 |
| bw_low | >= 8 MHz | ff | 10.03 | 2.032 | 10.07 | 2.069 | +0.0364 |
| bw_high | <= 12 MHz | tt | 10.06 | 1.944 | 9.872 | 2.128 | +0.1836 |
| bw_high | <= 12 MHz | ss | 10.25 | 1.755 | 10.86 | 1.142 | -0.6123 |
| bw_high | <= 12 MHz | ff | 10.45 | 1.55 | 10.61 | 1.387 | -0.1627 |
| peaking | <= 2 dB | tt | 1.274 | 0.726 | 1.2 | 0.7996 | +0.07368 |
| peaking | <= 2 dB | ss | 1.3 | 0.6996 | 1.286 | 0.7144 | +0.01484 |
| peaking | <= 2 dB | ff | 1.229 | 0.7708 | 1.235 | 0.7653 | -0.00557 |
| relock | <= 2000 ns | tt | 760.6 | 1239.4 | 587.8 | 1412.2 | +172.8 |
| relock | <= 2000 ns | ss | 416.6 | 1583.4 | 591.6 | 1408.4 | -175 |
| relock | <= 2000 ns | ff | 1076.6 | 923.4 | 1124.6 | 875.4 | -47.99 |
| relock_stretch (stretch) | <= 500 ns | tt | 760.6 | -260.6 | 587.8 | -87.82 | +172.8 |
| relock_stretch (stretch) | <= 500 ns | ss | 416.6 | 83.41 | 591.6 | -91.59 | -175 |
| relock_stretch (stretch) | <= 500 ns | ff | 1076.6 | -576.6 | 1124.6 | -624.6 | -47.99 |
| jitter | <= 5 ps | tt | 4.028 | 0.972 | 4.442 | 0.5583 | -0.4136 |
| jitter_stretch (stretch) | <= 4 ps | tt | 4.028 | -0.02801 | 4.442 | -0.4417 | -0.4136 |
| monitor_detect | <= 1 races | tt | 1 | 0 | 1 | 0 | +0 |
| monitor_detect | <= 1 races | ss | 1 | 0 | 1 | 0 | +0 |
| monitor_detect | <= 1 races | ff | 1 | 0 | 1 | 0 | +0 |
| monitor_quiet | <= 0 flags | tt | 0 | 0 | 0 | 0 | +0 |
| monitor_quiet | <= 0 flags | ss | 0 | 0 | 0 | 0 | +0 |
| monitor_quiet | <= 0 flags | ff | 0 | 0 | 0 | 0 | +0 |
| duty_low | >= 45 % | tt | 46.39 | 1.39 | 46.36 | 1.361 | -0.0293 |
| duty_low | >= 45 % | ss | 47.11 | 2.111 | 46.69 | 1.695 | -0.4164 |
| duty_low | >= 45 % | ff | 46.08 | 1.078 | 45.87 | 0.8653 | -0.2132 |
| duty_high | <= 55 % | tt | 53.47 | 1.525 | 53.57 | 1.427 | -0.0985 |
| duty_high | <= 55 % | ss | 53.99 | 1.011 | 54.26 | 0.7448 | -0.2657 |
| duty_high | <= 55 % | ff | 52.84 | 2.159 | 52.83 | 2.167 | +0.0089 |
| range_low | <= 2.5 GHz | tt | 1.432 | 1.068 | 1.301 | 1.199 | +0.1303 |
| range_low | <= 2.5 GHz | ss | 0.9222 | 1.578 | 0.833 | 1.667 | +0.08921 |
| range_low | <= 2.5 GHz | ff | 2.196 | 0.3037 | 2.017 | 0.4835 | +0.1798 |
| range_high | >= 5 GHz | tt | 7.767 | 2.767 | 7.545 | 2.545 | -0.2225 |
| range_high | >= 5 GHz | ss | 6.264 | 1.264 | 6.043 | 1.043 | -0.2203 |
| range_high | >= 5 GHz | ff | 9.686 | 4.686 | 9.475 | 4.475 | -0.2115 |
| band_overlap | >= 20 % | tt | 46.15 | 26.15 | 40.88 | 20.88 | -5.266 |
| band_overlap | >= 20 % | ss | 39.77 | 19.77 | 33.76 | 13.76 | -6.012 |
| band_overlap | >= 20 % | ff | 58.6 | 38.6 | 53.2 | 33.2 | -5.397 |
| logic_monitor_detect | <= 1 races | tt | 1 | 0 | - | - | - |
| logic_monitor_quiet | <= 0 flags | tt | 0 | 0 | - | - | - |
| tracking | <= 0 losses | tt | 0 | 0 | 0 | 0 | +0 |
| tracking | <= 0 losses | ss | 0 | 0 | 0 | 0 | +0 |
| tracking | <= 0 losses | ff | 0 | 0 | 0 | 0 | +0 |
| logic_bench | <= 0 | tt | 0 | 0 | - | - | - |
| logic_reset_x | <= 0 | tt | 0 | 0 | - | - | - |
| band_fail | >= 1 | tt | 1 | 0 | - | - | - |
<!-- margins:end -->

Rows not met, and why (each in `signoff/pending` with its figure):

- **model_relock** and **model_trajectory** (the model against transistors on a ratio step
  19 -> 20) at ff: the transistor deck aborts (run R-11 at 27.09 ns, "timestep too small", cause
  unrecorded by ngspice; R-6 and runs CK-3 to CK-8 at 23-44 ns, a singular matrix at an internal
  node of the kit's devices after the step guard's windows, `docs/failures.md` 96), so no value
  there; at ss and ff with doubled wires the
  comparison is not run (CI's frame gives the doubled run's compare up first). Met in R-11 at tt
  with wires = 1 (relock 3.84 %, trajectory 1.08 %) and with wires = 2 (4.01 %, 1.00 %), and at ss
  with wires = 1 (0.014 %, 1.54 %), with the model's `vreg` taken from the regulator under the
  running DCO (`docs/failures.md` 95).
- **flow_failures, flow_setup, flow_hold, flow_violations**: met in the routed runs F-5 and FL-4 on
  earlier logic (no failed step, no DRC or routing violation; setup +0.9 / +9.4 ps, hold +22.8 /
  +20.7 ps; section 6), but the flow is not in CI: FL-4 took 49 minutes on two cores, and the
  present logic (the table in latches behind clock gates) was still in detailed route after 77
  minutes (FT-1), against the plan's 20.
- **logic_bench, band_fail, logic_monitor_detect, logic_monitor_quiet, logic_reset_x** at wires = 2: not run there
  (the logic sees no analog wire load, design review P4); met at wires = 1.

### Other figures (wires = 1 unless named)


| figure | plan / limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| DCO fine gain near 5 GHz (`dco.kfine_mhz`), wires = 1 / 2 | plan 6-8 MHz/LSB | 6.65 / 6.39 | 8.49 / 8.89 | 5.32 / 5.22 | R-11 |
| DCO fine range (`dco.fine_range_units`), wires = 1 / 2 | plan 1.8 at tt, >= 1.5 at ss | 1.91 / 1.72 | 1.67 / 1.61 | 2.38 / 2.17 | R-11 |
| DCO supply sensitivity: to vreg (%/%), to vdd with vreg held (%/%); temperature coefficient (ppm/C) | - | 1.99, 0.0008; -799 | 1.78, 0.0002; -152 | 2.02, 0.0002; -1374 | R-11 |
| TDC stage from its transfer (`model.meas_tdc_tau_ps`), wires = 1 / 2 | plan 6-9 ps | 7.15 / 10.21 | 10.86 / 15.79 | 4.95 / 6.68 | R-11 |
| relock after calibration / after the 100 C ramp / after supply steps, the most (ns), wires = 1 | <= 2000 | 164 / 761 / 160 | 149 / 417 / 149 | 176 / 1,077 / 184 | R-11 |
| the same, wires = 2 | <= 2000 | 148 / 588 / 148 | 140 / 592 / 152 | 165 / 1,125 / 165 | R-11 |
| jitter at 5.0 GHz, 10 kHz-100 MHz, an estimate: total; ring thermal / ring flicker / regulator / quantization and dither / reference (ps) | <= 5 (stretch 4) | 4.03; 3.10 / 1.21 / 0.74 / 2.14 / 0.12 (wires = 2: 4.44) | (5.21; wires = 2: 6.05) | (3.00; 3.33) | R-11 |
| ring phase noise at 5 GHz on vreg: L(1 MHz) white FM (dBc/Hz), flicker corner | plan <= -83, <= 1 MHz | -78.84, 0.64 MHz (wires = 2: -78.74, 0.81 MHz) | -76.34, 0.49 MHz (-76.19, 0.39 MHz) | -81.28, 0.96 MHz (-81.18, 1.03 MHz) | R-11 (the model bench) |
| bandwidth at the ramp's end (gains not measured again), wires = 1 | plan 8-12 MHz | 11.9 .. 13.0 | 7.4 .. 8.2 | 12.7 .. 13.8 | R-11 |
| duty mean at 2.5 / 3.75 / 5.0 GHz (40 seeds, the corner's vdd) at the tracker's low code (fine 9) / calibration's code / the high code (fine 54); sigma | - | 49.92 / 49.98 / 50.02, 49.79 / 49.88 / 49.96, 50.20 / 50.26 / 50.32 %; 0.91-0.97 % | 50.13 / 50.18 / 50.26, 49.89 / 50.00 / 50.07, 50.02 / 50.05 / 50.21 %; 0.91-0.95 % | 49.60 / 49.62 / 49.67, 49.74 / 49.81 / 49.85, 49.91 / 49.94 / 50.04 %; 0.90-0.94 % | R-11 |
| the ring node's own duty (ph0, at vreg/2), mean at calibration's code at 2.5 / 3.75 / 5.0 GHz | - | 44.4 / 44.2 / 46.7 % | 44.8 / 46.3 / 47.1 % | 44.2 / 44.2 / 44.7 % | R-11 |
| whole loop (N = 20, preset codes, saturated start): lock time after `run`, largest TDC error over the last 32 cycles, mean period error; wires = 1 / 2 | - / <= 2 LSB / <= 0.1 % | 133.13 / 125.22 ns; 1 / 1 LSB; 0.0041 / 0.0055 % | - | - | R-11 |
| the start: first TDC error, reference-to-divided phase (asked: -350 ps); wires = 1 / 2 | saturated, >= 1.5 spans (168 ps) | -8 / -8; -350.0 / -350.0 ps | - | - | R-11 |
| loop power (analog supplies, locked): total; DCO with its regulator (`vdco`) / TDC / DIV / RETIME / OBUF (uW); wires = 1 | <= 32 mW | 0.576 mW; 469.7 / 5.2 / 14.3 / 5.8 / 81.1 | - | - | R-11 |
| the same, wires = 2 | <= 32 mW | 0.590 mW; 472.9 / 7.2 / 20.9 / 6.9 / 82.2 | - | - | R-11 |
| deterministic jitter, last 32 reference cycles at the lock step (4 ps): period rms / pp; TIE pp / rms; wires = 1 / 2 | noiseless run | 0.172 / 1.79 ps; 10.05 / 2.69 ps (wires = 2: 0.145 / 0.63; 9.39 / 1.86 ps) | - | - | R-11 |
| the same step's numerical floor (open-loop DCO, own deck, a lower bound), wires = 1 / 2 | - | 0.048 / 0.843 ps; 0.92 / 0.22 ps (0.046 / 0.722; 0.88 / 0.22 ps) | - | - | R-11 |
| whole-loop run time (the loop deck's 245.5 ns from `run` at 13.5 ns, the floor deck beside it), wires = 1 / 2 | plan 45 min | 81.4 / 85.7 min (19.3 / 20.3 s a simulated ns; the machine shared with development benches for the first 35 minutes) | - | - | R-11 |
| compare on the step 19 -> 20: trajectory error; transistor relock seen in the run; transistor / model relock | <= 20 % | 1.08 %; yes; 104.04 / 108.04 ns, 3.84 % (wires = 2: 1.00 %; yes; 100.09 / 96.08 ns, 4.01 %) | 1.54 %; yes; 112.10 / 112.08 ns, 0.014 % (wires = 2: not run, CI's frame) | the deck aborts at 27.09 ns (`docs/failures.md` 96) | R-11 |
| logic bench: failures, checks; gain normalization's worst G / tau error; monitor windows judged; outputs and register reads unknown after reset (Icarus, four-state) | 0; plan +-10 %; -; 0 | 0 of 130; 1.15 / 1.23 %; 215; 0 | - | - | R-11 |

Every figure in this table is from run R-11, on the circuit and logic as they stand. The jitter row is judged at tt only (specification); the ss and ff figures in brackets judge nothing.
The block notes (`docs/dco.md`, `docs/tdc.md`, `docs/div.md`, `docs/obuf.md`, `docs/noise.md`) hold
each block's own figures.


## 5. Power

Analog blocks at 5.0 GHz, tt, from the whole transistor loop locked at N = 20 (the deck's `.meas`
over the last 32 reference cycles, each block's supply pin; run R-11, with the DCO on its
regulator), and the logic at 250 MHz at the typical corner with the loop's own switching (run F-5):

| block | wires = 1 | wires = 2 | from |
|---|---|---|---|
| DCO with its regulator (`vdco`: the regulator's quiescent current and the ring, banks, drivers and `ckd` buffer it feeds) | 469.7 uW | 472.9 uW | R-11 |
| TDC | 5.2 uW | 7.2 uW | R-11 |
| divider | 14.3 uW | 20.9 uW | R-11 |
| retiming flop | 5.8 uW | 6.9 uW | R-11 |
| output buffer into 20 fF | 81.1 uW | 82.2 uW | R-11 |
| **analog, total** (row power) | **0.576 mW** | **0.590 mW** | R-11 |
| logic at 250 MHz, typical corner, the model's own activity (a lock at N = 20, a ratio change to 15 and back, a temperature drift to a band hop) | 1.13 mW | - | F-5 (the routed logic of commit 0b57ab2 with its clock tree and routed parasitics) |
| the same at OpenSTA's default activity (0.1 at the inputs), for comparison | 3.46 mW | - | F-5 |
| **IP total** | **1.71 mW** | - | against the specification's 32 mW: met |

The regulator's own quiescent draw is 382 uW of the DCO's 469.7 uW at tt (546 uA from `vdco`;
310-495 uW over the corners, run G-6, the regulator's bench); the ring on `vreg` draws 77 uW at
5 GHz in the DCO bench (`power_mw_5g`, run R-11; 67-93 uW over the corners). The regulator is sized
for noise (section 11): it is two thirds of the analog power. Before the regulator the analog
blocks drew 0.177 mW (run L-1, DCO 69.2 uW). The plan's release target for the whole IP, 1 mW at 5 GHz,
is missed: 1.71 mW with F-5's logic, the logic alone 1.13 mW (`signoff/pending`, logic_power); the
present logic gates its table's and its held groups' clocks, and its routed power is not measured
yet (run FT-1 did not reach it).

The logic's figure is over the plan's 1 mW budget (`signoff/pending`, logic_power): in F-5 the clock
tree drew 0.56 mW of it and the flops 0.42 mW (internal power), all 1,877 flops clocked every `ckr`
cycle, 704 of them the per-ratio table holding its values (FL-4, the logic of commit 1c4371b with the
padded placement: 1.48 mW, the combinational logic 0.46 mW of it). The present logic holds the table
in latches behind clock gates and gates every held group (1,172 flops); its routed figure is not
measured. On the synthesised netlist of commit ad0d52d (no tree, no parasitics; run A-1) the same
activity read 1.37 mW.

## 6. The logic's implementation

The logic `lomvar_core` goes through the ASAP7 OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`,
`flow/post_cts.tcl`, `benches/flow.sh`, `make flow`; `docs/flow.md`), read through Yosys's built-in
SystemVerilog reader, `ckr` timed at 2.5 ns (a `ckr` cycle can be one DCO period short during band
search), `ref` at 4 ns, the divided clock at 909 ps (the DCO's highest frequency over the corners,
11.0 GHz, over N = 10), the three clocks asynchronous (every crossing is a two-flop synchronizer or a
Gray count), slow and fast corners in every step, RVT cells with LVT and SLVT where timing needs them.

| figure | value | run |
|---|---|---|
| cells (ASAP7, after synthesis) | 12,810 (1,615 um2): 704 latches (the table), 96 clock gates, 1,172 flops; plan 3,000 (16,501 and 1,877 flops in S-3 with the table in flops; 27,184 before the rework of design review N1) | S-6 |
| routed: failed steps, DRC and routing violations, antenna violations | 0, 0, 0 (global-route overflow 0; the LVS stand-in 0); 18,334 cells placed and routed, 2,181 um2, die 67.3 x 67.3 um | F-5 |
| setup, slow corner, routed parasitics | +0.9 ps (the bus read reg_addr -> reg_rdata, which missed by 34.5 ps in F-3, met with the read multiplexer kept as a module, `docs/failures.md` 77) | F-5 |
| hold, fast corner, routed parasitics | +22.8 ps | F-5 |
| power, typical corner, the model's activity / the default activity | 1.13 / 3.46 mW | F-5 |
| the flow's time on two cores | 80 minutes for its steps, detailed route 58 of them (F-5); 49.2 minutes for the whole bench on the logic of commit 1c4371b with the padded placement (FL-4: setup +9.4 ps, hold +20.7 ps, 0 violations, 1.48 mW with the model's activity); the present logic still in detailed route's third pass after 77 minutes (FT-1, stopped by hand); plan 20 minutes | F-5, FL-4, FT-1 |

**Not in CI** (rows flow_failures, flow_setup, flow_hold, flow_violations, pending): the routed runs
F-5 and FL-4 meet all four on earlier logic, but a run takes 49 minutes or more on two cores against
the plan's 20, and the present logic's run FT-1 did not end in 77 minutes, so the flow is not in CI
yet (`docs/failures.md`, 76, 77; `docs/flow.md`, the merged logic). The logic is four times the
plan's cell budget (`rtl/README.md`, Size). `make lvs` fails as installed
(the ASAP7 platform sets no CDL file and no rule deck); the bench's own stand-in checks that every
net is routed and no instance unplaced, on a routed run.

## 7. Jitter by source (an estimate)

Integrated jitter of `clk_out` from 10 kHz to 100 MHz at 5.0 GHz (N = 20), from the C++ loop model
with the measured blocks of each corner (run R-11, the model bench): the ring's thermal and flicker
noise come from its impulse sensitivity function and `.noise` at the cycle's bias points
(`docs/noise.md`), the DCO's regulator from `.noise` at `vreg` (with `vref`'s assumed 100 nV/rtHz
through its 320 Hz filter) as frequency noise through the ring's supply gain at the running code,
the TDC's quantization and the sigma-delta dither from the logic itself, the reference from the
assumed floor. The ring's and the regulator's shares are the root of the difference of squares
between the run with every source and the run without that one; the reference's comes from a run
with the reference alone (raised 30 dB, scaled back); the TDC's line is the run without analog
noise. The row `jitter` is set at the typical corner.

| corner | wires | total (ps) | ring thermal | ring flicker | regulator | TDC quantization and dither | reference | limit |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | **4.03** | 3.10 | 1.21 | 0.74 | 2.14 | 0.12 | <= 5 ps (stretch 4 ps: missed by 0.03 ps) |
| tt | 2 | **4.44** | 2.69 | 1.49 | 0.69 | 3.13 | 0.12 | <= 5 ps |
| ss | 1 | 5.21 | 3.86 | 1.48 | 0.99 | 3.01 | 0.12 | judged at tt only |
| ss | 2 | 6.05 | 3.48 | 1.44 | 0.85 | 4.65 | 0.13 | judged at tt only |
| ff | 1 | 3.00 | 2.25 | 1.16 | 0.58 | 1.51 | 0.11 | judged at tt only |
| ff | 2 | 3.33 | 2.23 | 1.32 | 0.59 | 2.01 | 0.11 | judged at tt only |

The regulator's line stays within the plan's 1 ps budget (design review M2) at every corner (at
most 0.99 ps, ss); alone it would give 2.04 / 2.82 / 1.43 ps at tt / ss / ff (wires = 1). Before the regulator (run
R-3) the total at tt was 4.13 ps (wires = 1) and 4.50 ps (wires = 2): the ring on the 5/3-wide
stages is quieter, which pays for the regulator's share.

Before the regulator (the first-cut ring on vdd), the ring's own phase noise at 5 GHz (L at 1 MHz from white FM; flicker corner) was -78.95 dBc/Hz and
1.12 MHz at tt, -75.85 dBc/Hz and 0.85 MHz at ss, -82.16 dBc/Hz and 2.13 MHz at ff (wires = 1,
bench `ringnoise`, `docs/noise.md`). At ss the ring is noisier (slower edges at 0.665 V and 125 C)
and the TDC's step longer (10.8 ps against 7.2 ps at tt), so the jitter there passes 5 ps; the
specification sets the row at the typical corner. With doubled wires the TDC's step grows 43 % at
tt, and its quantization line with it.

![phase noise by source](plots/phase_noise_by_source.png)

## 8. The frequency monitor

The monitor runs the race counters continuously: in every window of 2,048 `ckr` cycles (8.19 us) it
counts the divided edges and, once armed, sets FAULTS[5] (and `fault`) for a count outside
2,043..2,053, that is outside +-5/2,048 = +-0.244 % of N x 250 MHz. The count is exact within +-1.
Characterized on the loop model around the Verilated logic (task `monchar`, `docs/monitor.md`) at
every corner and both wire loads (run D-2, on the corner tables of run M-3), N = 10, 15 and 20,
8 onsets a case spread over a window, 5 complete windows after each:

<!-- monchar-short:begin -->
<!-- generated by docs/monitor_tables.py from run D-2; edit the script, not the table -->
| DCO error (%) | -2 | -1 | -0.5 | -0.4 | -0.3 | -0.25 | -0.2 | -0.1 | -0.05 | +0.05 | +0.1 | +0.2 | +0.25 | +0.3 | +0.4 | +0.5 | +1 | +2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| loop held (CTRL = run, manual): share of races flagged | 1 | 1 | 1 | 1 | 1 | 0.125-0.15 | 0 | 0 | 0 | 0 | 0 | 0 | 0.075-0.15 | 1 | 1 | 1 | 1 | 1 |
| loop running, the error beyond the fine range: share of races flagged | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| races from the onset to the flag, worst where every race flags | 1 | 1 | 1 | 1 | 1 | 1 | 1 | - | - | - | - | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
<!-- monchar-short:end -->

- **A 0.5 % error flags within one race** at every corner, wire load, N, sign, onset and mode
  (row monitor_detect): the first complete window reads 2,037-2,038 or 2,058-2,059 counts held, 5
  counts past the last passing one. The threshold is the counter's at every corner: held, the
  count is 2,048 (1 + error) +-1 whatever the tables.
- **Running**, an error the loop cannot remove (tracking off, the fine end short of N x 250 MHz)
  makes the loop slip cycles and reads about 0.1 % larger than the end's own miss: every race flags
  from 0.2 % of either sign, none at 0.1 % or below.
- **False flags: none** in 1,600 judged windows a corner with every noise source and tracking on,
  through 64 ratio changes and over 192 windows at each of N = 10, 15, 20 without a change (row
  monitor_quiet judges 210 windows with ratio changes in the model bench), nor through the tracking hops of a 100 C ramp (no window is discarded at a hop; a
  1 % error at a hop's edge flagged within one race in 58 trials).
- **Blind windows**: a ratio change discards the window running at the write and any window that
  overlaps the blank (the write to the new lock, 2 us at most): the next judged window ends 9.0-14.4
  us after the write when the loop relocks; with an error present from the write on, 17.2 us
  (3 windows) in D-2, 2 us + 2 windows = 18.4 us at worst. Every error applied 0-4 us after the
  write flagged at the first judged window.
- **Not seen by construction**: a divider dividing by a wrong ratio (the monitor counts the divided
  clock, which a locked loop holds at the reference).

![monitor](plots/monitor.png)

## 9. Plots

| plot | what | run |
|---|---|---|
| ![](plots/dco_tuning_tt.png) | DCO tuning at tt: every coarse band from fine 0 to 63, fine curves at three bands | R-11 |
| ![](plots/dco_tuning_ss.png) | the same at ss | R-11 |
| ![](plots/dco_tuning_ff.png) | the same at ff | R-11 |
| ![](plots/dco_tuning_wires_tt.png) | the bands at tt at both wire loads, and their ratio | R-11 |
| ![](plots/lock_transient.png) | the whole transistor loop locking at N = 20, tt: output frequency a DCO cycle, TDC error, lock flag | R-11 |
| ![](plots/phase_noise_by_source.png) | phase noise at 5.0 GHz by source (an estimate) | R-11 |
| ![](plots/relock.png) | relock time of every ratio pair after calibration, the ramp and the supply steps; the 19 -> 20 step on transistors and in the model | R-11 |
| ![](plots/monitor.png) | the monitor: share of races that flag against the DCO's error | R-11 |

Drawn by `docs/plots/plot.py` from R-11's folders (the commands of `make plots`, with titles naming
R-11, matplotlib 3.11.2 from PyPI, development session 2026-12-24). The routed logic's picture, `docs/plots/logic_routed.png`, is drawn by
`docs/plots/plot_flow.py` from the routed run F-5's GDS (section 6).

## 10. Assumptions and limits of these figures

- **Reference**: an ideal 250 MHz source with white phase noise at a -150 dBc/Hz floor (0.32 ps rms
  an edge in the model); its share of the jitter is 0.12 ps at tt. A noisier reference adds its own
  in-band noise: within the 10 MHz bandwidth the output follows the reference's phase times N.
- **Passives**: ideal resistors and capacitors (the bank's and the loads') spread +-15 % with the
  corner (`rscale`, `cscale`); every local net carries 0.15 fF of wire (wires = 1) or 0.30 fF
  (wires = 2); nothing is extracted from a layout of the analog blocks (there is none yet).
- **Mismatch**: a threshold offset of 20 mV for one fin, scaled by 1/sqrt(fins), drawn by the
  benches (40 seeds for the duty rows); the TDC's offsets are not tabulated yet.
- **Supply**: every block but the DCO runs from 0.70 V +- 5 % directly; the DCO runs from its
  regulator's `vreg` (section 11), whose reference `vref` is assumed to carry 100 nV/rtHz of white
  noise from the chip, filtered in the cell. The ring moves about 2 % per % of `vreg`.
- **The model**: an event-driven C++ loop around the Verilated logic, its DCO, TDC, divider and
  retiming tables measured per corner on transistors; it agrees with the whole transistor loop on
  a 19 -> 20 step within 0.995 % (wires = 1) and 1.047 % (wires = 2) at tt (row model_trajectory,
  run R-5), and on its relock time within 0.001 % at wires = 1 but 22.24 % at wires = 2 (row
  model_relock, a miss); ss and ff are not compared in CI (section 4).
- **Not in these figures**: layout parasitics beyond the wire load, supply noise, substrate
  coupling, the output's own jitter from its buffer's supply.

## 11. The DCO's supply regulator

`spice/ldo.sp` (a leaf; `docs/ldo.md` is its design note), ports `vdd vref vreg vss`: the DCO's own
supply `vreg` = `vref` from the chip's `vdd`. The ring, both banks, the 70 control drivers
(`dco_drv`, `dco_fdrv`: the logic's bits reach the banks only at `vreg`, design review M1), `ckd`'s
first stage, the ring's dummies and the output buffer's first stage run from `vreg`; `ckd`'s and the
output buffer's second stages restore the level to `vdd` (M4). The divider, RETIME, the TDC, the
output buffer's later stages and the logic run from `vdd`. In `spice/lomvar.sp` the regulator is fed
from the `vdco` pin and takes `vref` from the pin of that name (an input from the chip: 0.620 V at
tt, 1 % low at ss and 1 % high at ff).

Circuit: a pmos pass device (LVT, 240 fins) in triode, driven by a two-stage amplifier from `vdd`
(an RVT pair of 256 fins each under an SLVT mirror, then an SLVT common source), 300 pF x cscale on
`vreg` as the loop's dominant pole, and a supply feedforward into the pass gate (two small pmos)
that holds the pass current through a `vdd` step. `vref` reaches the pair through an ideal
10 Mohm x 50 pF low-pass (320 Hz), which a switch across its resistor precharges at power-up until
a power-on one-shot opens it (design review P2): its control falls through 0.35 V 1.12-1.75 us after
the start of the regulator bench's 100 ns ramp of `vdd` (run G-6), and the switch opens at 0.33 V,
about 0.1 us later. The switch closes only while v(vdd) - v(npor) exceeds 0.37 V, and `npor` follows
`vdd` through 2 Mohm x 1 pF (2.0 us at tt, 2.6 us at ss, 1.4 us at ff, with the corner's +-15 % on
each), so the precharge serves a fast ramp only. Worked out from these values for a linear ramp from
0 V, with `vref` rising alongside and the filter's node to come within 0.2 mV of it through the
switch's 1 kohm before it opens: `vdd` must reach its value within 1.7 us (ff, 0.665 V, the worst
case; 2.7 us at tt, 0.70 V), and a ramp slower than 1.9 us at ff, 0.665 V (2.9 us at tt, 0.70 V)
never closes the switch at all. With a slower ramp the filter charges from where it stood through
10 Mohm (0.5 ms at tt), `vreg` stays far below `vref` for milliseconds, every band reads slow, and
calibration fails: band search flags every ratio and the loop does not lock. Otherwise `vref` must
have stood at its value for 8 of the filter's time constants (4.0 ms at tt, 5.3 ms at ss) before
`vdd` rises; the ramp may then be as slow as the chip's. The switch is still
an ngspice voltage-controlled switch (design review Q4: a FinFET switch behind a Schmitt stage was
built and taken back out, `docs/failures.md` 101; pending Q4). Nothing waits for a chip reference to
settle: `vref` must be within 0.2 mV of its final value when the one-shot opens (the filter then
holds the value it had, and moves toward a later one with its 0.5 ms time constant; pending Q11). The logic starts its first band-search race no earlier than 1,024 `ckr`
cycles (4.1 us) after reset (logic check `startup_waits_regulator`). 11 FinFETs.

Figures of run G-6 (`signoff sim signoff/lomvar.toml ldo --corner C`, bench `ldo`, nominal devices,
wires = 1, the regulator and DCO as committed with this section, 2026-12-21, development session;
`docs/ldo.md`, Runs):

| figure | tt | ss | ff | plan target |
|---|---|---|---|---|
| `vreg` at the heaviest load (1.3 times the DCO's fastest code), worst error against `vref` | 619.28 mV, -0.13 % | 611.68 mV, -0.38 % | 625.47 mV, -0.10 % | +- 1 % |
| dropout at the heaviest load | 7.5 mV | 17.4 mV | 5.8 mV | <= 35 mV |
| DCO frequency error for a 70 mV `vdd` step (0.665 <-> 0.735 V), at DC, worst of fine 0 / 32 / 63 at the band near 5 GHz | 0.022 % | 0.032 % | 0.036 % | <= 0.5 % |
| the same within 100 ns (4 ns means) | 0.021 % | 0.034 % | 0.038 % | <= 0.05 % |
| noise at `vreg`, worst over 0.1-100 MHz (at 0.1 MHz), `vref`'s 100 nV/rtHz (assumed) included | 3.92 nV/rtHz | 5.60 nV/rtHz | 3.07 nV/rtHz | <= 6 nV/rtHz |
| overshoot after a 10 % load step at the lightest / heaviest load | 0.00 / 0.00 % | 0.00 / 0.00 % | 0.00 / 2.1 % (0.49 uV after a 22.8 uV step, settled within 1 ns) | stable |
| quiescent current, power | 546 uA, 382 uW | 466 uA, 310 uW | 673 uA, 495 uW | sized for noise |
| power-up on a 100 ns `vdd` ramp: `vreg` within 0.2 mV of its final value; the switch's control through 0.35 V | 125 ns; 1.44 us | 212 ns; 1.75 us | 111 ns; 1.12 us | before band search (4.1 us) |
| the DCO's supply gain df/dvreg at fine 0 / 32 / 63 | 17.2 / 16.1 / 15.2 GHz/V | 16.0 / 14.8 / 14.0 GHz/V | 17.6 / 16.5 / 15.5 GHz/V | |
| the DCO's df/dvdd with `vreg` held, fine 0 / 32 / 63 (through the drivers and restoring stages) | 13.0 / 2.1 / -6.4 MHz/V | 23.4 / 0.0 / -14.4 MHz/V | 9.5 / 1.8 / 0.3 MHz/V | (M1) |

Phase margin 74-91 degrees from 155 uA to 10 uA of load (design runs of the regulator's
development, not the bench; `docs/ldo.md`). Not run: mismatch seeds of the regulator (a trim
sensitivity was run instead: one sigma of the feedforward's devices moves the step's error by about
0.013 % at ss, about ss's 0.016 % margin in G-6; `signoff/pending`, ldo_mismatch), doubled wires.
The bench judges no row of the specification, so `signoff run` leaves it out of CI
(`signoff/pending`, ldo_bench_in_ci). The model takes the regulator as measured at each corner
(bench `model`: DC rejection, the step's response cycle by cycle, `.noise` as frequency noise through
the ring's supply gain, the power-up settling); its figures are in section 4 (rows tracking,
relock, jitter) and section 7.

## Runs

Each figure above names one of these runs (commits in the README's Results where they matter).

| run | what | where its figures are |
|---|---|---|
| R-11 | the clean-clone CI run of commit aa979df, 2026-12-24 (`.ci/run` with an empty HOME beside the project: both sign-off runs side by side at 4 + 4 jobs, 110 minutes, exit 0, SIGNOFF OPEN at both wire loads: 20 of 26 spec items at wires = 1, 15 at wires = 2; for its first 35 minutes the machine also ran four development benches): every bench of `signoff/lomvar.toml` | build/signoff/lomvar-w1/, lomvar-w2/ of that run; the README |
| R-10 | the clean-clone CI run of commit b9865b6 (issue 32's fifth attempt, not on main), 2026-12-24: its model bench at ss with doubled wires stopped on its regulator DC check | `docs/failures.md` 110 |
| DX-7 | the DCO and OBUF at static codes, nominal, tt, on a development harness deck, 2026-12-24 | `docs/dco.md`, `docs/obuf.md` |
| R-8 | the clean-clone CI run of commit eaa41c8, 2026-12-24 (`.ci/run` with an empty HOME beside the project: both sign-off runs side by side at 4 + 4 jobs, 87 minutes, exit 0, SIGNOFF OPEN at both wire loads: 19 of 26 spec items at wires = 1, 14 at wires = 2): every bench of `signoff/lomvar.toml`; every row's figure as R-7's but the duty rows' (the buffer bench at the loop's codes) and the new `logic_reset_x` | section 4 (the margins table), the README (CI's minutes) |
| DU-4 | `signoff sim signoff/lomvar.toml buffer --corner tt,ss,ff -j 3 [-D wires=2]` on commit eaa41c8's bench and circuit, 2026-12-24 (development session): R-8's duty figures to the digit | `docs/obuf.md` |
| R-7 | the clean-clone CI run of commit 52f9039, 2026-12-23 (both sign-off runs side by side at 4 + 4 jobs, 82.6 minutes, exit 0, SIGNOFF OPEN) | the README of commit b448e20 |
| R-6 | the clean-clone CI run of commit 1b762a3, 2026-12-22 (`.ci/run` with an empty HOME beside the project: both sign-off runs side by side at 4 + 4 jobs, 81.1 minutes, exit 0, SIGNOFF OPEN at both wire loads: 19 of 25 spec items at wires = 1, 15 at wires = 2): every bench of `signoff/lomvar.toml` at every corner, compare at tt, ss and ff (wires = 1) and tt (wires = 2); the margins table in section 4, the plots, and the figures named R-6 | the runs' folders of that clone; the README (CI's minutes) |
| R-6a | the clean-clone CI run of commit 1b82a6e (the FinFET precharge switch in), stopped by hand after 23 minutes when its compare at ff failed on the regulator's DC point (`docs/failures.md` 101) | - |
| CK-1 to CK-8 | `benches/loop.py --compare` on R-5's corner headers and calibrated states with the new compare deck, 2026-12-22 (development session) | `docs/loop.md` (Compare mode), `docs/failures.md` 95, 96 |
| R-5 | the clean-clone CI run of commit 76356e4 (dab694b's logic and benches, README and `docs/loop.md` after it), 2026-12-22 (`.ci/run` with an empty HOME beside the project: both sign-off runs side by side at 4 + 4 jobs, 84.1 minutes, exit 0, SIGNOFF OPEN at both wire loads: 19 of 25 spec items at wires = 1, 15 at wires = 2): every bench of `signoff/lomvar.toml` at every corner (compare at tt only); the margins table in section 4, the plots, and the figures named R-5 | the runs' folders of that clone; the README (CI's minutes) |
| R-4 | the clean-clone CI run of commit ae01201, 2026-12-21 (both sign-off runs at 5 + 4 jobs, 117 minutes, SIGNOFF FAIL: the whole-loop bench and compare at tt past their time-outs, compare at ss aborted at 114 ps, relock at ff after the ramp not in that commit's pending list; `docs/failures.md` 89) | the README of commit 3c9e570 |
| L-2 | `signoff sim signoff/lomvar.toml loop --corner tt` at wires = 1 and 2 on the fraction preset (commit b3729a8's bench before its largest step became 3.9996 ps), 2026-12-22 (development session) | `docs/loop.md` |
| R-3 | the clean-clone CI run of commit 0a22bac, 2026-12-21 (`.ci/run` with an empty HOME: both sign-off runs side by side at 5 and 4 jobs, 82.8 minutes, exit 0, SIGNOFF OPEN at both wire loads: 17 of 25 spec items at wires = 1, 13 at wires = 2): every bench of `signoff/lomvar.toml` at every corner; the margins table in section 4 and the figures named R-3 | the runs' folders of that clone |
| R-2 | the clean-clone CI run of commit d252ed8, 2026-12-21 (116 minutes, SIGNOFF OPEN at both wire loads) | the README of that commit |
| R-1 | the clean-clone CI run of commit c1f02ae, 2026-12-21 (`.ci/run`: both sign-off runs side by side, 102.6 minutes, SIGNOFF OPEN at both wire loads): every bench of `signoff/lomvar.toml` at every corner; the margins table in section 4 | the runs' folders (`build/signoff/lomvar-w1/`, `-w2/`) of that clone |
| W-1 | the clean-clone CI run of 2026-12-20 (`.ci/run`: `signoff run` at wires = 1 and 2 side by side), commit 99ed060: the DCO, buffer and logic benches | the README (Results) |
| M-3 | `signoff sim` runs of the model bench at all six corner and wire-load pairs and of the compare bench at tt at both wire loads, 2026-12-20 (development session) | the README (Results) |
| D-2 | the loop model of commit 5ef93c7 (`lomvar_model --task all`, the final logic) on M-3's six corner tables, 2026-12-21 (development session) | `docs/monitor.md`, `signoff/pending` |
| L-1 | `signoff sim signoff/lomvar.toml loop --corner tt` at wires = 1 and 2, with the start step measured in the run, 2026-12-21 (development session) | `docs/loop.md` |
| P-1 | `signoff sim signoff/lomvar.toml dco --corner C` at tt, ss and ff, 2026-12-21 (development session): the same figures as W-1 | this page's plots |
| LB-1 | the logic bench (`rtl/tests/run.sh`) on the logic of commit 5ef93c7, 2026-12-21 (development session) | section 4 |
| F-1 | the logic of commit 92263fb through the flow (`bash benches/flow.sh`, two cores, 2026-12-21, development session), to detailed route's first pass; the final logic's synthesis and floorplan beside it | `docs/flow.md` |
| CI-2 | the clean-clone CI run of the previous issue (wires = 1) | the README |
| M-4 | `signoff sim signoff/lomvar.toml model --corner C [-D wires=2]` at all six corner and wire-load pairs on commit 1c4b9dc (the analog blocks as landed), 2026-12-21 (development session): the corner tables the model runs on | the run folders of that session |
| D-3 | the loop model of commit 373ddfa (the logic with its table read through one index, the one-cycle ratio change and the divider's preload; `lomvar_model --task all`) on M-4's six corner tables, 2026-12-21 (development session) | section 3, `signoff/pending` |
| F-2 | the logic of commit 3dd2f8f through the flow (`bash benches/flow.sh`, two cores, 2026-12-21, development session), stopped in detailed route's second pass after 92 minutes | `docs/flow.md`, `docs/failures.md` 76 |
| F-3 | the logic of commit 1cf8eb5 (15,745 cells) through the flow (two cores, 2026-12-21, development session; niced under CI's run R-2 from its detailed route on) | `docs/flow.md` |
| A-1 | the model's task activity (tests/cases/model_tt, 313.5 us) read by OpenSTA on an ORFS synthesis of commit ad0d52d's logic at the typical corner, 2026-12-21 (development session): 98 % of the register bits annotated | section 5, `docs/flow.md` |
| C-1 | `signoff sim signoff/lomvar.toml compare --corner tt` on commit ad0d52d, 2026-12-21 (development session): the transistors relock in 108.1 ns after the step 19 -> 20, the model in 100.1 ns (7.39 %), trajectories 1.92 % | section 4 |
| H-1 | `signoff sim signoff/lomvar.toml model --corner C` and `... compare --corner C` at tt and ss, the model's DCO table with the off coarse units' nets settled (commits e8db764 and c1095b6), 2026-12-21 (development session) | `docs/failures.md` 79 |
| H-2 | the compare bench's model part (its model step from the transistors' measured start phase, commit 7be2e30) on H-1's transistor runs at tt and ss, 2026-12-21 (development session) | `docs/failures.md` 80 |
| S-3 | the logic of commit 0b57ab2 through the flow's synthesis (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk synth`), 2026-12-21 (development session): 16,501 ASAP7 cells | `rtl/README.md` (Size) |
| F-5 | the logic of commit 0b57ab2 through the flow with the configuration of commit bbb28c6 (`bash benches/flow.sh --out DIR`, two cores, 2026-12-21, development session), routed | section 6, `docs/flow.md` |
| F-6 | F-5 at 40 % utilisation and placement density 0.50, routability-driven placement on, routed | `docs/flow.md` |
| FL-4 | the logic of commit 1c4371b through the flow bench at commit 9a1b1bb (`bash benches/flow.sh`, two cores, 2026-12-23, development session; FL-1 to FL-5 the settings' runs), routed | section 6, `docs/flow.md` |
| S-6 | the merged logic of issue 20 (commit 498e64b: the table in latches behind clock gates, the lean datapath) through the flow's synthesis, one core, 2026-12-23: 12,810 ASAP7 cells | `rtl/README.md` (Size) |
| FT-1 | the issue 20 branches joined (the logic of S-6 but for its last commit) through the flow bench, two cores, 2026-12-23; stopped by hand in detailed route's third pass after 77 minutes | `docs/flow.md` |
| S-2 | the logic of commit 373ddfa through the flow's synthesis (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk synth`), 2026-12-21 (development session): 15,745 ASAP7 cells | `rtl/README.md` (Size) |
| ringnoise | bench `ringnoise` at each corner, 2026-12-20 (development session) | `docs/noise.md` |
| G-6 | `signoff sim signoff/lomvar.toml ldo --corner C` at tt, ss and ff, the regulator with its re-trimmed feedforward and the power-on switch's hysteresis, on the DCO as committed (ring 10/20/5 fins, coarse unit 1.0 fF), 2026-12-21 (development session); G-4 and G-5 before it | section 11, `docs/ldo.md` |
