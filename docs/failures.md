# Design failures met, with cause and fix

Each entry names the block, what failed, its cause and the fix, and the run that showed it. Newest
last. Figures are from the runs named.

## Bench-only behavioural loop

1. **Behavioural output buffer read a node named `{vdd}`** (stand-alone deck of the behavioural
   blocks, tt, 2026-12-20). The transient aborted at its first point with "singular matrix: check
   node {vdd}". Cause: the deck's top supply node was named `vdd`, the same as the corner parameter
   `vdd`; ngspice's parameter expansion rewrote `v(vsup)` of one B-source, mapped to that node, into
   `v({vdd})`. Fix: no net is named after a parameter; the loop decks name supplies `vdco`, `vtdc`,
   `vdiv`, `vret`, `vbuf`, and the behavioural models call their supply port `vsup`.
2. **XSPICE delays below 1 ps were refused** (same deck). `adc_bridge` and `d_dff` take delays of at
   least 1 ps; 0.1 ps was rejected with a warning and replaced. Fix: 1 ps in every bench-only model.

## Logic (`rtl/`)

3. **ngspice 45's Verilator shim could not take the cosim vectors** (cosim build, 2026-12-20). It
   sets port bits with `1 << bit` on an int: ports of 33-64 bits came out wrong, wider ones did not
   compile. Fix: `rtl/cosim/lomvar_cosim_vlng.v` cuts the vectors into words of 17-31 bits, and
   `rtl/cosim/build.sh` checks the generated port order.
4. **`synth -top lomvar_core` found no module** (Yosys with read_slang). Cause: with the cosim wrapper
   in `rtl/`, slang took the wrapper as the only top. Fix: the wrappers live in `rtl/cosim/`.
5. **`locked` fell one cycle before `fault` rose on loss of lock** (unit check `lol_saturated`).
   Cause: the loss-of-lock pulse was registered before the sticky bit. Fix: it reaches the register
   block combinationally.
6. **The PI filter took 2,916 generic cells** (Yosys). Cause: full 32 x 32 signed multiplies. Fix:
   multiply by |e| with two 16 x 3 multipliers, shifts at |e| = 8, then the sign: 1,987 cells for the
   whole core.

## DCO (`spice/dco*.sp`)

7. **A stacked pmos pull-up made ngspice abort** ("timestep too small" at the stack's mid node, 0.15 fF).
   Fix: an unstacked pmos of half the fins; a 12-fin foot starves the stage lightly instead. The
   plan's stacked gates for flicker (R8) are therefore not in the ring yet.
8. **Transients aborted at ff and operating points failed at some codes.** Cause: unloaded fast
   dummy outputs and floating nets behind open coarse switches. Fix: the dummies carry their real
   loads, `rshunt=1e12`, `uic` starts, and the bench retries an aborted run at a finer step.
9. **Band overlap fell to -34 % at tt** (dco bench). Cause: a 1-fin LVT coarse switch made a unit's
   weight depend on frequency, so the fine range ran from 2.4 units at 8.6 GHz down to 0.7 below
   2.5 GHz. Fix: a 2-fin SLVT switch.
10. **The sizing tables under-predicted the coarse unit's weight by 1.29-1.48** (tables against the
    full DCO). Cause: the tables' reference ring had no banks. Fix: the measured factors are fed back
    through `benches/tables/dco_calib.csv`; the unit is 0.77 fF.

## Divider and output buffer (`spice/div*.sp`, `spice/obuf.sp`)

11. **The counter stuck after one step.** Cause: a net named in the level but driven by nothing.
    Fix: bit 0 toggles from its own output.
12. **TSPC bits flipped mid-cycle.** Cause: the first-stage clock pmos at the supply end let charge
    sharing lift the internal node to 0.4 V; held outputs drooped to 0.5 V. Fix: the clock pmos next
    to the internal node and the third-stage clock nmos next to the output, in every flop.
13. **The first count after `hold` was one prescaler cycle long above 7.25 GHz at ss.** Cause: the hold
    latch was cleared by `q2`, leaving one `ck` period to the load input. Fix: cleared by `q1` (two
    periods); the ss maximum rose from 7.25 to 9.5 GHz.
14. **The output buffer's mismatch samples were all identical.** Cause: ngspice keeps the first
    `.option seed` of a deck, and signoff's header carries one. Fix: the bench writes its seed before
    the header.
15. **The output buffer's duty was 50.5 % at 5 GHz.** Cause: the fixed 2/2 first stage switches below
    vdd/2. Fix: the second stage's nmos at 7 fins: 50.0 %.

## Whole-loop bench (`benches/loop.py`)

16. **The jitter window cost four times the lock part** (DCO deck, tt, 24 ns). The plan asks for 200
    steps a DCO cycle over the last 16 reference cycles, but ngspice's `tmax` holds for a whole run.
    A PULSE source with corners every 1 ps forced steps of 0.1-0.5 ps (ngspice cuts the first step
    after each breakpoint to a tenth of the spacing and to first order): 3.6 points a ps. A 170 GHz
    sine on 1 pF caps the step at 0.98 ps through the capacitor's truncation error, without
    breakpoints, but 30 % of its steps are rejected: 1.8 points a ps, 4.8 times the Newton
    iterations of the lock part a ns. Kept: the sine (trapezoidal steps throughout), with the bench
    checking its largest step. Open: the window still dominates the bench's run time.
17. **The loop bench's waveform file reached 160 MB in 60 reference cycles.** Cause: sixteen read-back
    bits and five supply currents written at every step. Fix: the read-back word is one B-source
    node, and supply power is a `.meas avg` over the last 32 reference cycles.

## TDC and retiming flop (`spice/tdc*.sp`, `spice/retime.sp`)

18. **Comparing each tap with its neighbour paired the steps.** Cause: when the falling tap leads, the
    crossing sits near 0.15 V, where the flop's nmos input pair is almost off. Fix: two complementary
    lines, tap k of one against tap k of the other.
19. **Comparing each tap with a mid-rail reference alternated odd and even steps by about 4 ps, with
    bubbles.** Cause: the pair averages a moving input over a long decision window at 0.35 V common
    mode. Fix: the same complementary lines.
20. **Codes alternated 4/12 ps wide.** Cause: the second line's head led by 5.5 ps (a 2-fin stacked
    inverter is as fast as one stage). Fix: a 1-fin stacked inverter; the lead is 2.7 ps at the head
    and 0.2-0.8 ps down the line.
21. **Zero phase read 12 ones.** Cause: the clock buffer and the flops' decision delay sat on the stop
    side only. Fix: four plain 1-fin inverters on the start side (offset -3.0 ps at tt).
22. **"Timestep too small" at random edges in the TDC bench.** Cause: the flops' latches are bistable,
    and trap with 3.3-5 ps steps failed at ff. Fix in the TDC bench: gear, reltol 1e-4, 2 ps steps,
    a `uic` start with a warm-up edge that is not read. The whole-loop bench keeps trap (plan).
23. **A balanced flop read 0.62 V.** Cause: a 150 ps stop pulse precharged it before the read. Fix: a
    250 ps pulse in the bench.
24. **RETIME with RVT flops: 9.25 ps regeneration at ss, 10^5 s between failures with three flops.**
    Cause: too little overdrive at 0.665 V and 125 C. Fix: LVT flops with 2-fin master latches
    (3.83 ps); three flops give 10^23 s at 250 million samples a second (second review, case S2).
25. **A register write was lost in the whole-loop deck** (first transistor loop run, tt): the coarse
    preset stayed at its reset value (32), so the DCO ran at 2.30 GHz and the divided clock at
    8.7 ns. Cause: the write's ckr edge came 0.75 ns after the d_source changed address and data;
    writes whose edge came 1.4 ns or more after the change were taken (read back through the
    register block). Fix: each write holds its address and data over one whole 4 ns slot aligned to
    the reference, so its ckr edge comes about 3 ns after the change; every write is read back.

## Calibrated logic (`rtl/`, second issue; runs of the logic bench's event-level loop `tb_loop`, 2026-12-20)

26. **Both watchdogs flagged a locked loop.** In lock the divided edge sits on the reference's rising
    edge, where watchdog (b) flipped its reference toggle and watchdog (a) sampled the divided toggle,
    so each read a toggle while it changed and saw it stand still. Latent in the first cut, whose unit
    bench put the divided edge 0.2 ns after the reference. Fix: both sample on the reference's
    falling edge; watchdog (b) skips three divided edges after a divider release.
27. **Watchdog (a) flagged a stopped divider during calibration.** At N = 20 the slowest bands divide
    to about 50 MHz, below its threshold of a fifth of the reference. Fix: it does not watch during
    calibration.
28. **The calibration lock at N = 20 never pulled in.** From fine 14 the DCO was 30 LSB fast, and the
    saturated TDC read +8 and -8 about equally (the divided edge slips through whole reference
    periods). Fix: two races estimate the lock code before the loop closes; calibration locks use
    Kp 1/8, Ki 1/128.
29. **G read 9 % high at N = 20.** Five-cycle walks overshoot the +-6 levels. Fix: each walk's measured
    e span is used; the worst G error is now 2.4 %.
30. **A band hop dropped lock.** The band offset measured at the lock code was 5 LSB short at the ends
    of the fine range, and the fine code lagged the coarse code by one cycle. Fix: the offset is
    measured at the pair the hops land on (band b fine 48, band b+1 fine 16); both codes change on
    the same edge.

## Loop model (`model/`, runs on the test corner `tests/cases/model_tt`, 2026-12-20)

31. **The bandwidth read 1 dB high at 0.5 MHz.** With no noise the loop sits in the TDC's 9 ps zero
    bin and a 20 ps modulation meets a dead zone. Fix: the ring's noise stays on in bandwidth runs.
32. **The model's own preset gains gave 18.6 MHz.** A continuous-time design ignores the loop's delay
    (ckr 0.64-0.76 of a period after the reference). Fix: gains designed on the sampled loop with
    that delay.
33. **Jitter shares by subtracting the noiseless run were wrong.** The noiseless loop is a limit cycle
    (1.9 ps), and the reference's share is smaller than the run-to-run scatter. Fix: ring shares by
    leaving each source out; the reference run alone at +30 dB and scaled back; quantization and
    dither together are the remainder.
34. **Monitor detection counted two races.** FAULTS[5] was read on the same edge as the window's
    judgment. Fix: read eight cycles later.
35. **The logic's calibrated gains gave 13.5-14.1 MHz** (model, tt test corner, logic as of 15:14).
    Gain normalization designed Kp, Ki without the loop's delay (at N = 20, Kp 0.205 and Ki 0.00633
    where the sampled loop needs about 0.165 and 0.00405). Fix: in the logic's second pass (below).

## Ring phase noise (`benches/ring_noise.py`, runs of bench `ringnoise`, 2026-12-20)

36. **`.noise` operating points took 7.5 s each.** With 1 TOhm shunts the floating nets behind open
    coarse switches pushed ngspice into gmin and source stepping. Fix: 1 GOhm shunts in the noise deck.
37. **The period's slow drift biased the ISF** (0.1 % over the run at ss). Fix: drift read on both
    sides of each kick and checked against kick-free runs.
38. **The kick charge was 4/3 of the intended** (the amplitude ignored the pulse's edges): the first
    corner runs read 2.5 dB pessimistic. Fix: amplitude corrected; the script integrates the source
    it writes and fails if the charge is wrong.

## Output duty (`benches/buffer.py`, runs of bench `buffer` at tt, ss, ff, 2026-12-20)

39. **Duty 44-45 % at every corner and frequency; `duty_low` missed (40.95 / 39.05 / 41.37 % at
    tt / ss / ff, mean - 3 sigma over 40 seeds).** Cause: in a three-stage ring each node is high for
    two stage falls and one rise, and the NAND stage rises about 1.7 times slower than it falls, so
    ph0 sits near 45 % and the output buffer passes it on; the ring's own mismatch adds a sigma of
    0.86-1.16 % (0.24-0.64 % for the buffer alone). First recorded attempt: the first cut as built.
    Fix proposed, not made: an output stage that averages ph0 with the inverse of ph1 (their rising
    edges are 0.117 T apart and their falling ones 0.213 T, measured at tt, 2.5 GHz: about 49.8 % by
    arithmetic), which needs ph1 at the DCO's ports with an equal load on every node
    (docs/obuf.md, failure 4). The row stays pending with its figure.
40. **The buffer bench timed out at tt** (35 of 40 seeds in 15 minutes). Fix: 4.5 periods a run at
    1/210 of a period.
41. **The DCO's plain deck aborted at the enable edge** (a fixed 10 ps ramp). Fix: the ramp is ten
    steps of the point.

## Calibrated logic, second pass against the model (`rtl/`, model test corner, 2026-12-20)

42. **Gains designed without the loop's delay** (35 above). Fix: Kp, Ki from the measured G through
    one constant a ratio, designed on the sampled loop with the loop's delay (a = 1/2 + 2.5/N +
    0.013, zeta 1.2) at 10.5 MHz, since the model reads about 5 % under the linear loop: 9.995-10.08
    MHz on the test corner; 9.79-10.39 MHz at tt, ss and ff in CI-2.
43. **No relock after the ramp on the test corner.** Only the running ratio followed the drift,
    corrections stopped at 3 bands, and nothing searched again. Fix: every stored row follows the
    drift by d*N/N' with band hops (up to 7 a sweep), and a ratio unlocked for 2 us is searched again:
    808 ns on the test corner. Scaling the drift by K_fine left rows 8-13 LSB off (the fine slope
    moves +-15 % across the range); scaling by the band offsets relocked slower (1,229 ns).
44. **Lock codes in the tracker's hop zone** at ss-like numbers (54.5 with k_s = 14). Fix: k_s = 11.
45. **A ratio write during a supply-step search** aborted the search and started from stale rows. Fix:
    the write waits for the search, whose jump is carried into the rows at its end.
46. **The model's supply-step relock timed out on one pair** (test corner): it took `locked`, still
    high before the loss was detected, as the relock and wrote the next ratio during the re-search.
    Fix: the model waits 1,000 cycles after a step before waiting for lock.
47. **Relock after the 100 C ramp times out on the measured corners** (CI-2: 21, 26 and 32 of 110
    pairs at tt, ss, ff, mostly pairs with N = 10 or 11), and N = 20 loses lock during the ramp at tt
    and ff. The measured DCO drifts about 8 % over the ramp, more than a band, far more than the test
    corner on which the row follower was tuned. Open (row `relock`, `tracking`); see signoff/pending.

## Whole-loop decks (`benches/loop.py`, development runs at tt, 2026-12-20)

48. **The lock window opened before the loop had settled** (52 cycles): |e| reached 5 in the window.
    Fix: 58 cycles (the loop settles to |e| <= 2 by about cycle 23).
49. **The first cut's watchdog raised a false missing-reference fault 45 ns after lock** (the divided
    edge dithers about the reference edge, so the toggle read the same at every sample). Fix: 26.
50. **A register write at 12.5 ns was silently lost** (the logic's reset is held then; an earlier
    write there read back only because it wrote the reset value). Fix: writes start at 16.5 ns.

## Model bench (`benches/model.py`, development runs, 2026-12-20)

51. **TDC reads before the flops had resolved** (94 of 188 reads off a rail at 152 ps after the stop).
    Fix: read 12 tau + 110 ps after the stop edge.
52. **Stop edges 152 ps apart compressed the TDC's transfer** (tau 4 % low at tt, 6.5 % at ss). Fix:
    stop edges at least 250 ps apart; tau from the transfer agrees with the lines at every corner.
53. **The whole-loop deck aborted at ff under trap, 58 ps into its uic start** (compare bench, ff,
    CI-2: "timestep too small"; the same with a slower enable ramp, other bridge edges, rshunt, gmin
    1e-10 and the sparse solver). Cause: from the all-zero start the TDC's sense-amplifier flops and
    delay lines resolve at about 200 V/ns at ff (read from the node voltages up to 57.5 ps). Gear runs
    but at twice trap's time a simulated ns (about 20 s), which the compare bench's budget cannot hold.
    Fix: an abort before the first reference edge is run again once, still under trap, with the
    supplies ramped up over 500 ps (the logic's reset holds until 10.5 ns); the bench prints
    `supply_ramp_ps`. That run (CMP, ff) passed the start but aborted at 75.8 ns, near the ratio
    step's phase: open, pending `compare_ff_start` and row model_trajectory at ff.

## Drift following on the measured corners (`rtl/sequencer.sv`, `rtl/tracker.sv`; the model on CI-2's corner tables, 2026-12-20)

54. **Rows scaled by N/N' after a ramp were 16-40 LSB off at N = 10-12** (47 above). The ramp moves the
    slow ratios' codes 2.4-3.0 times as much as N = 20's, not twice; supply steps do follow N/N'
    (1.96-2.11). Fix: small sweeps (temperature) carry d*X[N]/X[N'] with X[n] = n^1.40, a fit over the
    three corners' ramps; large sweeps keep N/N'.
55. **One bad relock spoiled good rows.** A change's first-lock correction and a re-search's jump were
    carried into every row as drift. Fix: for 512 locked cycles after a ratio change the follower
    writes only that row.
56. **Hops lost lock during the ramp** (tt 1, ff 2 at N = 20): the calibrated band offsets shrink as
    the ring heats (misses of 4.5-7.5 LSB). Fix: each hop's miss, read 512 locked cycles after it, is
    learned and the next hop moves by offset + 1.5 x the learned miss (1.0 x still lost lock at tt).
57. **At ff the 0.735 -> 0.665 V step needs about nine band moves at N = 10**; the follower stopped at
    seven. Fix: fifteen. Still open: 7 of 110 pairs at ff after that step time out on first visits
    (band offsets move with supply too), so row `relock` stays pending at ff.
    Figures after 54-57 (run M-2): relock after the ramp 1,151 / 769 / 1,712 ns at tt / ss / ff (every
    pair), no lock lost during the ramp; after supply steps 1,900 / 1,167 ns at tt / ss.
58. **A register write of the compare deck was lost at ss** (CI-2: "register tsel reads back 20, not
    the 19 written", after the whole 47-minute run). At ss the DCO at its reset codes is slow, so the
    second ckr edge after the reset (which releases the logic's reset) came at 16.66 ns, 0.16 ns into
    the first write's slot. Fix: the compare deck's slots start 1 ns later ([4k + 1.5, 4k + 5.5] ns),
    each write taken by the same ckr edge as before; the loop bench, at tt, keeps its slots.

## The doubled-wire issue (2026-12-20)

59. **Duty, second recorded attempt (rows duty_low, duty_high; entry 39).** Cause, as in 39: ph0 is
    high 43.9-46.0 % of the period at vdd/2, but 50.1-51.6 % above 0.4 vdd, at every corner and band
    (nominal development deck, build/h10). Tried, nominal: a first stage of pmos RVT 1 / nmos LVT 3
    overshot to 51.5-57.8 % (57.8 at ss, 5 GHz: too much skew, and one pull-up fin slows n1's rise);
    pmos SRAM 2 / nmos LVT 2 gave 48.8-50.3 % (set aside: a memory flavour in logic, and a threshold
    that tracks the corners less well); pmos RVT 2 / nmos SLVT 2 with the 6/7 second stage gave
    49.8-51.4 %. Fix: the output buffer's first stage has an SLVT nmos (threshold 0.394 / 0.397 /
    0.394 vdd at tt / ss / ff, DC), 2/2 fins as before so ph0's load is unchanged, the second stage
    6/8; the ring's dummies and the benches' stand-ins are the same stage. Buffer bench, 40 seeds,
    `signoff sim ... buffer --corner C [-D wires=2]` (development session): duty_lo 47.04 / 47.02 /
    46.83 %, duty_hi 53.26 / 54.14 / 52.63 % at tt / ss / ff (wires = 1); 47.25 / 47.17 / 46.72 % and
    53.44 / 54.39 / 52.59 % (wires = 2): both rows met. The buffer alone on an ideal 50 % input is now
    off-centre by design (51.5 % at 2.5 GHz, 53.0 % at 5 GHz; bench `obuf`, which judges no row), so
    the plan's OBUF line (50 +- 3 % on that input) no longer describes it (docs/obuf.md).

60. **The ff compare deck aborts under trap on every divided edge, second recorded attempt (row
    model_trajectory at ff; entry 53).** The abort at 75.7652 ns reproduces bit for bit; stepped
    through with short steps around it, the run aborted again at 79.7613 ns, each 66-67 ps after the
    divider's rising edge (copies of run CMP's ff folder, development session). Cause: each divided
    edge clocks the TDC's 16 sense-amplifier flops; at ff and -40 C they resolve together (tails at
    about 100 V/ns, the inner nodes kicked 31 mV above the supply) inside one tmax-bound 4 ps step, and
    trap's truncation test never shortens the step: at the default chgtol (1e-14 C) its tolerance is
    about 2.5 uA of charge current at 4 ps, above anything here (`trtol=1` changed nothing). Not a
    cell fault: the flops resolve as designed. Tried: short steps around the abort only (passes that
    edge, the next aborts, and each costs another 18-minute rerun); chgtol 1e-17 on the rerun (about
    54 s a simulated ns, four times the plain run, over three hours for the compare run; stopped
    before the event). Open: short-step windows after every divided edge placed from the deck's own
    edge times, or chgtol 1e-16 timed in a slot of its own; the row stays pending at ff.

61. **The model bench timed out in the first side-by-side CI run** (run W-0: the clean-clone `.ci/run`
    with both sign-off runs at `-j 8` each, 2026-12-20, stopped by hand after 30 minutes). Cause: 16
    benches shared 8 cores, so each ran at about half speed, and the model bench (15.7 minutes alone
    at ss in CI-2) passed its 25-minute time-out at every corner in both runs; the whole-loop benches'
    time-outs (90 and 100 minutes) would have been at risk the same way. Fix: 4 cores each
    (`JOBS_EACH` in the Makefile), 8 runs on 8 cores, so each bench runs as fast as in a single run on
    a full machine; a schedule estimate on CI-2's bench times gives about 92 minutes for the pair
    either way (the whole-loop benches start after the block benches in both).

62. **Two model-bench failures in run W-1** (the clean-clone `make test`, both wire loads side by
    side). (a) wires = 1, tt and ff: "NOISE operating point failed" in the ring-noise deck at the bias
    point where ph0 is held at 0.248 V (tt). Cause: the deck placed the whole output buffer on ph0;
    with the second duty attempt its first stage switches at 0.39 vdd, and a four-stage chain held
    at its threshold has no operating point ngspice can find (the buffer alone at that input fails
    too, with more iterations, gmin 1e-10 or more gmin and source steps). Fix: ph0's outside load in
    `benches/ring_noise.sp` is the cell dco_dummy, the same devices as the buffer's first stage
    with its second stage's gate load (the only buffer devices on ph0, as the DCO and model decks
    already do); all 16 points converge. One point then held ph0 at -0.13 mV (the transient's
    undershoot): its operating point was singular and its noise read 8.6e-10 A^2/Hz, about 1e14
    times its neighbours (rshunt 1e8 in place of 1e9 only moved the garbage). Fix: the held nodes
    stay 1 mV inside the rails (benches/ring_noise.py, RAIL_MARGIN_V). On W-1's tt header and
    netlist: white FM -78.96 dBc/Hz at 1 MHz, flicker corner 1.12 MHz, as CI-2 read. At ss with
    doubled wires (M-3) one point (ph0 at 19.6 mV) still came back singular, 59 fF and 5.7 A^2/Hz
    against about 5 fF and 1e-23 at its neighbours, and the model then failed ("DCO frequency not
    positive"); moved 0.5 mV, the same point reads 4.89 fF. Fix: a point whose capacitance is
    outside a quarter to four times the points' median (they read 0.36-1.17 times it), or whose white
    noise is over 100 times the median (at most 2.4 times in the runs),
    runs again with the held nodes 0.5 mV, then 1 mV, toward mid-rail, logged; one still off fails
    the bench. At ss, wires = 2: -75.68 dBc/Hz, 0.83 MHz (wires = 1: -75.61, 0.54 MHz). (b) wires = 2, tt and ss: "the rising window does not step
    through 0..16 ones". Cause: the TDC transfer's sweep was laid out from the corner's sizing
    table (7.21 ps at tt), which knows nothing of the header's wire load; with doubled wires the
    lines' stage is 10.30 ps, so the last code edges fell outside the sweep. Fix: the lines' own
    stage delay (measured through the header, model_tdcline.sp) is taken first, and the sweep is
    laid out from the longer of the two; at wires = 1 the plan is the same as before (checked at
    the three corners' figures of W-1). (c) Then, at ss with doubled wires, the lines' own deck
    (benches/model_tdcline.sp) read a negative stage delay: its start pulse rose at 300 ps and fell
    at 600 ps, and sixteen stages of about 16 ps had neither settled from the uic start by 300 ps
    (tap 16 crossed at 304 ps) nor cleared the rising edge before the falling one. Fix: the pulse
    rises at 600 ps and falls at 1200 ps (the run 1.85 ns): 16.08 / 16.11 ps rising / falling at
    ss, wires = 2 (10.8 ps at wires = 1); at tt, wires = 1, 7.2300 ps against 7.2302 before. Open
    at ss with doubled wires (M-3): 200 of the transfer's 216 reads had an output not yet within
    10 % of a rail at the read time and were taken at mid-rail (4 of 108 at tt, wires = 1): the
    sense-amplifier flops resolve more slowly there; the read time is not lengthened yet.

## The flow, the monitor's characterization and release (2026-12-21)

63. **The model's closed-loop monitor trials never locked** (task `monchar`, on the test corner
    tests/cases/model_tt, development session). Cause: the DCO's table stepped by several % at
    once with tracking off saturates the TDC in both windows in turn, so the PI filter never pulls
    in. Fix: the table is scaled over 80 us to one LSB inside the fine end, the loop settles there,
    and only then the onset's step of the error applies.
64. **Tracking hops counted wrong at ss with doubled wires** (the first pass of run MC-1). The task
    counted every coarse move as a hop (42) and every flag as false (45): the ramp had lost lock
    and re-searched (the drift following's fault at wires = 2, row tracking). Fix: a hop is a move
    of one band from a locked loop, and a flag is false only if the loop stayed locked through its
    window; the 45 flags there are counted apart (`monchar_hop_flags_unlocked`): they are real.
65. **The characterization took 81 s a corner.** Fix: the ring's flicker off in the detection
    trials only (its wander within a trial is about 0.01 % rms, a fifth of the error grid's step),
    5 complete windows an onset, 192 windows at each fixed N: 45-50 s a corner (MC-1).
66. **The fine code went to 63 where it should clamp at 0** (`rtl/pi_filter.sv`; found with doubled
    wires, the model on M-3's tables, 2026-12-21, development session). The sigma-delta carry was
    added as an unsigned term, so the sum was unsigned, `>>>` became a logical shift, and a y below
    0 (I - 4 Kp 8 after a late saturated sample near the bottom of the range) read as above 63. A hop
    landing low, or a relock starting low, then drove the DCO the wrong way until the phase slipped:
    a loss of lock, or a re-search every 2 us. The slower TDC at wires = 2 (larger Kp) and its wider
    band offsets (lower landings) made it common there. Fix: the carry is a signed term; unit check
    `r1_late_at_bottom_code_0`. With the fix alone, relock after the ramp at wires = 2 went from
    time-outs to 1,095 / 1,239 ns at tt / ff, and the supply-step time-outs at wires = 1 from 3 / 4 to
    2 / 2 at tt / ff.
67. **The tracker hopped back and forth at wide band offsets** (`rtl/tracker.sv`; ss, wires = 2). Cold
    at ss the slow bands' offsets reach 54 LSB, more than the 44 LSB between the thresholds 9.45 and
    53.55, so each hop landed beyond the other threshold and the tracker hopped back every 768 cycles
    until the code ran into an end (N = 10, loss of lock). Fix: for an offset above 39 LSB the
    thresholds sit at the overlap's middle +- 2.5 LSB; below 39 LSB nothing changes (every offset
    at wires = 1 is 26-39 LSB). The ramp's losses at ss, wires = 2: 7 -> 2.
68. **The first hops lost lock at ss, wires = 2** (`rtl/tracker.sv`). Over the cold ramp the band
    offsets grow about 20 % (they move 1.7-3.0 times the DCO's df/f on all six M-3 tables), and the
    first hop after a row load has nothing learnt: misses of 8.4 and 8.9 LSB at N = 20 / 15 held the
    TDC saturated for 8 samples, a loss of lock. Tried: a pull-back of 1 LSB a saturated sample
    (N = 20 still lost), 2 LSB (oscillated at wires = 1, tt, N = 20). Fix: for 128 cycles after a
    hop each saturated sample moves the integrator by 6 Kp toward the error (scaled by Kp, the same
    phase correction a sample at every ratio and corner). With 66-68 (run D-1, below): no lock lost in
    the 100 C ramp at any corner at either wire load.
69. **Relock after the ramp at ss with doubled wires, third recorded attempt (row relock; entries 47,
    54-57).** After 66-68, 2 of the 110 pairs after the ramp still time out at ss, wires = 2 (20 -> 10
    and 10 -> 12): rows 10-12 end the ramp 10-26 LSB off. Cause: the band offsets move 1.7-3.0 times
    the DCO's relative drift (ff 1.7-1.9, tt 2.5-3.0, ss 2.2-2.9; the first hop of each ramp, all six
    tables), and the row follower carries the drift at fixed offsets. Tried: every offset scaled by
    (1 + 2.5 phi), phi the drift summed from the follower's slow sweeps, and the same factor learnt
    at each settled hop: both cleared every ramp time-out in the model (worst 1,416 ns at wires = 2)
    but made the relock after the ramp at wires = 1 slower (tt 1,167 -> 1,572 ns) and failed two
    checks of the logic bench (`tracking_hops_hold_lock`, `rows_follow_drift_hops`, rows 11.6-24 LSB
    off: the bench's DCO keeps its offsets fixed, even with the tables' offset law added); an extra
    band step while unlocked with the integrator at an end changed nothing. Rejected; open. Run D-1
    (the model's sources of commit 92263fb with the logic of 66-68, `--task all` on
    M-3's six corner tables, 2026-12-21, development session): ramp losses 0 everywhere (ss,
    wires = 2: 5 -> 0); relock after the ramp 1,167 / 885 / 1,181 ns at wires = 1 and 1,087 / 10,000
    (2 time-outs) / 1,243 ns at wires = 2 (tt / ss / ff); supply-step losses unchanged (3 / 6 / 6 at
    both loads) and supply-step time-outs 2 / 0 / 2 (wires = 1), 1 / 0 / 4 (wires = 2); calibration
    relock, bandwidth, peaking, jitter and the monitor unchanged.
70. **The whole-loop bench's start missed its margin with doubled wires** (`benches/loop.py`, row lock
    at wires = 2). The fixed 1,050 ps reference step, placed from nominal delays, left the first
    divided edge 155.5 ps early at wires = 2 (W-1), under the bench's 1.5-span check of 168 ps: the
    divider and the retiming flop are slower with doubled wires (230 ps at wires = 1). Fix: a short
    first run of the same deck (to 10.5 ns after `run`, no step) measures the first divided edge,
    and the step places it 350 ps early at any corner and wire load. It first landed 5 ps early
    (-355.0 against -350): the step was placed from the reference's PWL corner, whose 10 ps ramp
    crosses vdd/2 5 ps later; placed from the crossing, run L-1 (`signoff sim ... loop --corner tt`
    at both wire loads, 2026-12-21, development session) landed at -350.0 ps at both, and the loop
    locked (lock flag at 130.2 / 142.3 ns, TDC error within 2 / 1 LSB over the last 32 cycles, mean
    period 0.0054 / 0.0045 % off; wires = 1 / 2). The first run costs about 11 minutes (prerun_wall_s
    649 / 611 s); the whole bench took 5,267 / 5,018 s in L-1.
71. **The logic missed 2.5 ns at the flow's slow corner on RVT cells** (flow, row flow_setup; design
    review R12). The ckr path from the running ratio through the per-ratio table's Kp multiplexer,
    the 16 x 3 multiplier, y = I - Kp e, the sigma-delta's add, the clamp and the thermometer into
    the fine_th flops took 3.55 ns at the floorplan on RVT cells (ASAP7 SS, 0.63 V, 100 C); after
    the tree's repair the worst setup was -0.96 ns (409 endpoints). Tried: LVT beside RVT, -0.108 ns
    after 650 repair iterations; then RVT, LVT and SLVT (`ASAP7_USE_VT`; `OTHER_VT` set in the
    configuration is silently recomputed by the platform, so one run was RVT-only again): run F-1
    cleared it by the global route (a one-corner slow STA +0.5 ps), leaving a 23 ps miss on the
    falling-edge flop's path to reg_rdata[11]. On the final logic (the filter's signed carry, entry
    66) the floorplan's repair ends at -144.5 ps on the same family of path. Open (three recorded
    attempts): the multiplexer of a static per-ratio Kp could be registered, or the table read
    over a few cycles (rtl/README.md, Size); not done.
72. **The flow takes over four times its budget** (flow, plan section 8: 20 minutes on one core).
    Run F-1 took 85 minutes on two cores to the end of detailed route's first pass and had not
    finished: the logic is about 27,000 ASAP7 cells against the plan's 3,000 (the 11-row table's
    1,650 flops and its 11-way multiplexers), and detailed route of that many ASAP7 cells is most
    of the time. The bench is therefore not in `signoff/lomvar.toml` yet (CI's 120 minutes cannot
    hold it beside the transistor benches); `make flow` runs it.
73. **The flow bench's analysis was edited while run F-1 ran** (`benches/flow.sh`, development
    session): the run kept the old analysis, which read the Liberty lists, the power and the
    overflow wrong (fixed in the file since). `--reread` reads a finished run folder again with the
    current analysis.
74. **A limit cycle at fref / 10 under a reference modulation at 25 MHz** (`rtl/pi_filter.sv`, row
    peaking; found on the logic that loads a ratio change's row in one cycle). The model's bandwidth
    task at N = 10, ff, wires = 1 (seed 1, the M-3-style corner tables remeasured in this session's
    run folders) read +5.5 dB at 25 MHz where the loop gives -11 dB: over the 8,000 samples of that
    point the TDC sat at +8 or -8 on 4,770 of them, in runs of three of each sign, and the phase swung
    about +-35 ps every 10 reference cycles. Cause: the proportional path's 4 Kp while saturated
    (R6) from the first saturated sample: three boosted samples step the phase by about 14 TDC LSB
    against a span of 8, so each run overshot into the next. Other seeds read 1.1-1.2 dB, and the
    previous logic's start state read 1.19 dB at seed 1: the cycle was latent, not made by the
    change. Fix: in lock, 4 Kp from the fourth saturated sample of one sign in a row; while not
    locked (a pull-in) or settling after a tracking hop, from the first. Delayed everywhere, the
    100 C ramp lost lock one to three times a corner (a hop's miss is pulled in by the boost).
    Model on the six corner tables: peaking 1.20 dB at ff, every other figure as before.
75. **A ratio change right after a re-search missed its row** (`rtl/sequencer.sv`, the first version
    of design review P1's one-cycle change). In the logic bench's event-level loop the DCO stepped
    10 % fast at N = 20, the ratio was searched again, and RATIO 18 was written as soon as 20
    locked: the row follower's sweep carrying the search's jump (1.4 bands) into every row was
    still running, row 18 was loaded uncarried, and the loop did not lock within 2 us (the bench's
    next four checks failed). Cause: "never wait for arithmetic" taken literally. Fix: a change
    waits for its row only while the sweep in progress carries 2 LSB or more into it (the follower
    does that row next, about 50 ckr cycles); a slow drift's sweep (under 2 LSB) is not waited
    for. Logic bench 55 passed after it; model relock after calibration 660 -> 512 ns at tt on
    tests/cases/model_tt, and 145-216 ns at every corner with the divider's preload (run D-3).
76. **The flow still takes over an hour on two cores** (flow, plan section 8: 20 minutes; rows
    flow_*; third recorded attempt after F-1, entry 72). This issue's logic (design review N1: the
    table read through one index, MEAS of the last calibration, one serial multiplier-divider)
    synthesises to 15,745 ASAP7 cells (run S-2) against F-1's 27,184. Runs of this issue, two cores
    each, the flow bench unchanged but for the logic: F-2 (commit 3dd2f8f, 21,145 cells): synthesis
    2.3, floorplan 3.5, placement 6, tree 2.7, global route with repair 12 min, then detailed
    route's first pass 23 min with 3,958 violations left and about 5,000 after the second, stopped
    after 92 minutes to free the cores for CI. F-3 (commit 1cf8eb5, 15,745 cells): synthesis 1.5,
    floorplan 4.5, placement 6.7, tree with the repair after it 14, global route 22 min, detailed
    route in three passes to 0 violations, niced under CI's run R-2 (181 minutes of wall time in all):
    no failed step, no violation, hold +20.9 ps, setup -34.5 ps on the bus read (docs/flow.md).
    F-4 (F-3's logic at 35 % utilisation and placement density 0.45 instead of 50 % and 0.60) ran
    as fast to global route and was stopped there. Cause: detailed route of about 16,000 ASAP7
    cells and the two-corner repairs; the logic is still five times the plan's cells (logic_size).
    The flow bench stays out of CI (signoff/pending, flow_budget); `make flow` runs it.
77. **The bus read and the tracker's thresholds on the loop's path; the flow's repair time** (flow,
    rows flow_setup and flow_budget; commits 4026d4a, 0b57ab2, bbb28c6). F-3 missed setup by 34.5
    ps on `reg_addr` -> `reg_rdata`, a 23-cell path, and spent 14 and 22 minutes in the repairs
    after the tree and after global route, with 389 endpoints failing after the tree. Causes, read
    in a slow-corner timing session of the synthesised netlist (ideal clocks, no wires): (a) ABC's
    area mapping of the flattened logic merged the read's address decode into the table's row
    multiplexers behind it; (b) `tbl_bus`, decoded from the bus address late in the cycle, chose
    the table port's row in the sequencer, and so reached the start code's adder and the fine
    code's flops (-828 ps); (c) the tracker's offset in use (offset + 1.5 oc), its clamp and the
    two thresholds, two adders and two clamps, stood in front of the hop's I, the filter's load and
    the fine code (-1,074 ps from the learned correction oc). Fixes: the read multiplexer is a
    module of its own, kept through synthesis (`rtl/reg_rmux.sv`: one decode, an AND-OR tree; 464
    cells); the port's row no longer waits on the bus (only the follower's grant does); the
    tracker's offset in use, thresholds and 6 Kp are registered a cycle ahead (they change seldom,
    and a hop needs 256 cycles in range). The synthesised netlist's worst path went from -1,074 to
    -43 ps (the loop's own, TDC to fine code), and 56 logic checks passed after each change. With
    the floorplan's repair, timing- and routability-driven placement and the repair after global
    route left out (flow/config.mk), F-5 reached detailed route in 19 minutes (F-3: 49) and ended
    with failures 0, setup +0.9 ps, hold +22.8 ps, 0 violations, 1.13 mW with the model's activity.
    Detailed route still takes 58 of its 80 minutes (five passes), so the flow stays out of CI
    (flow_budget: the third recorded attempt at its time after 72 and 76). F-6 (the same at 40 %
    utilisation and placement density 0.50, routability-driven placement on) took as long (79
    minutes) with setup +1.7 ps and hold +17.3 ps: the density does not set the route's time.
78. **model_relock at ss: 20.09 % against 20 %** (compare bench, CI run R-2: the transistors relock
    in 99.99 ns after the step 19 -> 20, the model in 120.08 ns; second recorded attempt below, not
    landed). Read cycle by cycle from R-2's runs (development session, 2026-12-21): the model's lock
    count restarts once more than the transistors', on three samples 0.56-2.3 ps past the lock
    window's +25 ps edge, because the model overshoots about 18 ps more. Causes found: (a) the
    model's DCO table at ss is 0.13-0.19 % slow against the ring inside the loop: the table's deck
    (`benches/model_dco.sp`) starts the ring from rest, and the nets of the switched-off coarse
    units (node x of `dco_cunit`, behind its open switch) charge by leakage from 0 to about 62 mV
    with a time constant of 4-5 ns at 125 C, so the second period is measured before they settle
    (at tt within 0.02 %); (b) the transistor deck's first divided edge is placed with tt's
    run-to-divider delay at every corner (`RUN_TO_DIV_S` in `benches/loop.py`), so at ss the
    transistors start 76-125 ps from the model's start phase; (c) the retimer's table is measured
    with an ideal clock. Attempt (run H-1: `signoff sim` of the model and compare benches at tt and
    ss on branch `dco-settled`, commits e8db764 and c1095b6, 2026-12-21, development session): the
    table's points start those nets at their settled voltage, found by one 30 ns run a corner
    (62.2 mV at ss, 125 C). The ss table moved 0.10-0.23 % faster, the tt table within 0.011 %;
    model_relock 3.83 % at tt (7.39 % in R-2) and 22.50 % at ss (transistors 123.97 ns, model
    96.08 ns), model_trajectory 2.07 / 3.40 % at tt / ss (1.92 / 4.66 %). The ss transistor run
    itself relocked later with the new calibration handed to it; run from the transistors' own
    start phase the same model relocks in 123.94 ns (offline). So the row turns on the start
    phase: the next attempt is the corner's own run-to-divider delay in `benches/loop.py` with the
    settled table, and the DCO bench's deck has the same start from rest (range_high about
    +0.05 %, band_overlap about -0.3 points at ss, estimated). Landed with the third attempt,
    entries 79 and 80.

## The model's DCO table against the ring in the loop (2026-12-21)

79. **The model's DCO table ran 0.1-0.2 % slow at ss** (`benches/model_dco.sp`, bench `model`;
    row model_relock at ss in CI run R-2: 20.09 %, the model relocking in 120.1 ns against the
    transistors' 99.99). Cause: the deck started the ring from rest (uic) and read its second
    period. The nets behind the switched-off coarse units' open switches (node x of `dco_cunit`)
    started at 0 V; the switch's leakage from the swinging node charges them to about 0.06 V at
    ss, 125 C, with a time constant of about 4-5 ns, and until then the node sees more of each
    unit. At coarse 2, fine 13 the period fell from 200.03 ps (second cycle) to 199.81 ps by
    15 ns; the transistor loop has run 80 ns before its step. At 25 C the nets reach 0.026 V in
    30 ns, and any value from 0 to 0.1 V moves the period by at most 0.012 %. Fix: one settling
    run of the same deck at each temperature the tables use (coarse 32, fine 0, 30 ns from 0 V;
    `benches/model_meas.py`, `dco_settle`); every point starts the off units' nets at its value
    (.ic), given in the tables' '#' lines and as meas_dco_vxoff_mv and meas_dco_vxoff_ramp_mv.
    Run H-1, signoff sim at tt and ss on commit e8db764 (bench `model`) and c1095b6 (bench
    `compare`: the same tables; the settling run's period from rest read at its own step),
    2026-12-21 (development session): settled 62.2 mV at ss, 125 C; 67.8 mV at 125 C, tt; 26.2
    and 17.2 mV at 25 C (tt; ss). The ss table's periods 0.10 % (fine 0) and 0.13 % (fine 63)
    shorter on average, up to 0.23 %, none at coarse 63; the fine step at the 5 GHz band 11.02 ->
    10.95 MHz/LSB (the error grew with the period); tt's within 0.011 %. Model rows moved within
    their spread: ss bandwidth 10.17-10.58 -> 9.96-10.32 MHz, peaking 1.28 -> 1.31 dB; tt
    9.60-10.11 -> 9.80-9.94 MHz, 1.28 -> 1.26 dB, jitter 4.10 -> 4.13 ps; relock, monitor and
    tracking as before. Before the step the model's N = 19 is now 0.2 MHz from the transistors'
    (R-2: 8 MHz). model_relock ss 20.09 -> 22.50 % (model 96.08 ns, transistors 123.97),
    trajectory 4.66 -> 3.40 %; tt 7.39 -> 3.83 % (100.08 against 104.06 ns), 1.92 -> 2.07 %.
    Still missed at ss, now by the start alone: `benches/loop.py` places the first divided edge
    with tt's delay (RUN_TO_DIV_S) at every corner, and the transistors started at -81.2 ps
    against the model's -5.4. From -81.2 ps the model relocks in 123.94 ns and follows the
    transistors within 2 MHz but for two cycles (trajectory 1.91 %). From R-2's codes and start
    (-127.8 ps) the new table follows R-2's transistors within 2 MHz for five cycles, then parts
    at 23 ns and relocks in 204 ns: the relock time turns on single TDC reads, so the row judges
    the model only from the transistors' own start. Open: that start; the DCO bench's deck
    (`benches/dco.sp`) starts from rest the same way (fmax about +0.05 %, least overlap about
    -0.3 points at ss by the model's tables).

## The compare bench's start phase (2026-12-21)

80. **model_relock at ss, third recorded attempt: the two runs started from different phases**
    (compare bench; follows 78 and 79). Cause: `benches/loop.py --compare` places
    the first divided edge from tt's nominal delays (RUN_TO_DIV_S) at every corner, while the
    model's step started at calstate's phase_ps; at ss the transistors started at -81.2 ps
    against the model's -5.41 (run H-1), and the relock time turns on single TDC reads after the
    step. Fix (commit 7be2e30, `benches/model.py`): after the transistor run the model's step
    reads `compare/state_step.txt`, calstate's state with phase_ps = the transistors' measured
    start_phase_ps, nothing else from that run; without start_phase_ps the bench fails. New
    figures compare_start_phase_ps and compare_start_phase_cal_ps. Run H-2, 2026-12-21,
    development session, commit 7be2e30: the bench's model part (compare_model) on copies of
    H-1's transistor folders, data and state.txt at tt and ss, no new transistor run (the model
    built from this commit gives H-1's step.csv bit for bit from H-1's state). model_relock ss
    22.50 -> 0.02 % (model 96.08 -> 123.94 ns, transistors 123.97), model_trajectory 3.40 ->
    1.91 %; tt (start +30.1 ps against -3.03) 3.83 -> 3.86 % (model 100.08 -> 100.05 ns,
    transistors 104.06), 2.07 -> 1.18 %. The 0.03 ns at ss is luck of single reads, not the
    model's resolution. After relock the model's dither sits about 1 MHz (0.02 %) above the
    transistors' at ss. The whole bench (calstate, transistors, step) ran in the clean-clone CI
    run R-3 (commit 0a22bac): the same figures at tt and ss with wires = 1 (3.86 % and 0.02 %),
    and 6.25 % at tt with wires = 2 (start phase -65.3 ps against 3.56). Open: the deck's start
    still uses tt's delay.

## The DCO on its regulator (2026-12-21)

81. **The ring on vreg missed the top of the range at ss** (DCO, issue of the supply
    regulator). Cause: the first-cut ring (6/12/3 fins, fmax 6.07 GHz at ss from 0.665 V)
    now runs from vreg = vref, 0.614 V at ss, and its 70 bank and enable bits come through
    drivers on vreg. Run RS-1 (2026-12-21, development session, a scratch deck of the new
    `spice/dco.sp` at band 0, fine 0, vreg from an ideal source at vref, ph0 loaded by
    `dco_dummy` and ckd by 2 fF, 1 ps steps): 5.05 GHz at ss with doubled wires, 1 % over
    row `range_high`'s 5.0 GHz. Fix: every ring device 4/3 as wide (8/16/4 fins,
    `spice/dco_stage.sp`); the banks' fixed load dominates the ring's nodes, so the ring
    gains nearly in proportion: RS-1 measured 6.43 GHz there (5/3 as wide: 7.68 GHz), and
    band 63 fine 63 at ff 2.19 / 1.97 GHz at wires = 1 / 2 (row `range_low`, at most
    2.5 GHz). The ratios stay, so the ring node's edges keep their shape for the output
    buffer's centring.

82. **The output buffer's level restore moved the duty up by 2 points** (OBUF, design review
    M4). Cause: stage 1 now runs on vreg with the ring, and stage 2 on vdd reads n1's 0..vreg
    swing with a threshold near vdd/2, above n1's middle, so n1's high time shrinks and the
    output's grows. Run OB-1 (2026-12-21, development session, benches/obuf_check.sp's deck by
    hand, nominal devices, an ideal 50 % input of 35 ps edges, 0..vref): 55.10 % at 5 GHz and
    52.55 % at 2.5 GHz at tt, against 52.95 / 51.47 % with the buffer on vdd (enough to fail row
    `duty_high` at tt). Tried on stage 2's nmos at tt, 5 / 2.5 GHz: RVT 10 fins 54.41 / 52.21 %,
    RVT 12 53.91 / 51.95 %, LVT 8 53.67 / 51.84 %, LVT 10 52.99 / 51.50 %, LVT 12 52.47 /
    51.23 %, SLVT 8 52.66 / 51.33 %. Fix: LVT, 10 fins (`spice/obuf.sp`): 52.18 / 51.09 % at ss
    and 53.47 / 51.74 % at ff, within 0.9 points of the buffer on vdd at every corner.

83. **The fine bank's step shrank on vreg** (DCO). Cause: the first cut's fine cell (pmos RVT 2
    fins and nmos LVT 1 fin, gates on the ring node, source and drain on the bit) inverts over a
    share of the ring's swing that shrinks with the swing; at 0.62 V its step fell from 1.91
    coarse units (vreg held at 0.70 V) to 1.59 at tt (run B-1: K_fine 5.65 MHz/LSB, overlap
    28.2 %; 1.49 units at ss with doubled wires), short of the plan's 1.8 at tt and 1.5 at ss.
    Run RS-1 (2026-12-21, development session, a scratch deck of the DCO at band 10 fine 0 and
    63 and band 11 fine 0 per corner, vreg at vref) tried, in coarse units tt / ss (wires = 2) /
    ff: the same cell with an RVT nmos 2.00 / 1.56 / 2.50; the mirror cell (nmos step, pmos
    compensation, one inverting driver) 0.45-2.49 at tt and 0.85 / 1.68 / 2.73 at its best (the
    nmos step spreads too far); gates on the inverted bit, source and drain on the ring (one
    inverting driver) with pmos RVT 2 + nmos RVT 1 1.48 / 1.24 / 1.59, pmos RVT 3 + nmos RVT 2
    1.41 / 1.36 at tt / ss, pmos RVT 3 + nmos RVT 1 2.84 / 2.25 / 3.33, pmos RVT 3 + nmos LVT 1
    2.42 / 2.00 / 2.67. Fix: the last (`spice/dco_fcell.sp`), driven by one inverter a bit
    (`spice/dco_fdrv.sp`), which also takes 126 devices out of every deck the DCO enters (the
    DCO bench's points had become 2.7 times as slow with two-inverter drivers on all 70 bits,
    run B-1).

84. **The ff compare deck aborted under trap at the TDC's and the logic's edges, third recorded
    attempt** (row `model_trajectory` at ff; entries 53 and 60; design review N6). Cause: each
    edge of the TDC's clock fires (rise) or precharges (fall) its 16 sense-amplifier flops, and
    each rise of `ckr` switches the logic's outputs together, with the DCO's drivers, banks and
    the divider behind them; at ff these move inside one 4 ps step, which trap's truncation
    test does not shorten. On the TDC alone at ff (runs T-1, T-2, 2026-12-21, development
    session) the run aborted at the clock's second rise, and with short steps after rises
    only, at the next fall; on the whole deck with both TDC edges covered, 16 ps after the `ckr`
    edge that took `run` (71.49 ns, run C-4). Fix (`benches/loop.sp`, `loop_guard.inc` from
    `benches/loopdeck.py`): digital buffer chains feeding `dac_bridge` outputs put a breakpoint
    every 2 ps over the 40 ps after each TDC clock edge and each `ckr` rise (steps of 0.2-0.8 ps
    there, trap everywhere), and every 1 ps over the uic start's first 200 ps; the largest step
    is min(DCO cycle / 50, 4 ps); the supply-ramp restart of entry 53 is gone. Runs C-1 (101.5
    ns: the start, six divided edges after `run`, the ratio step) and C-4b (80 ns, with the
    regulator) ran through at ff; the guard added 20 % time points and no measurable time at tt
    (runs C-6, C-7; `docs/loop.md`). Open: the whole compare bench at ff was not run; with the
    regulator's devices in every whole-loop deck a whole ff run (80-95 minutes) does not fit
    CI's minutes beside the rest, so the bench leaves ff out (`benches/model.py`,
    COMPARE_W1_CORNERS) and rows `model_relock` and `model_trajectory` at ff stay pending.

85. **The regulator's power-up deck aborted at ff** (model bench, design review P2). Cause: the
    precharge switch across the vref filter's resistor (an ideal `sw` model, no hysteresis)
    changed state with its control at the threshold; in the model bench's power-up deck
    (`benches/model_ldo_start.sp`, vdd ramped over 100 ns) ngspice stopped at 97.5 ns with
    "timestep too small" at node `vf` (run of `signoff sim ... model --corner ff`, 2026-12-21,
    development session). The regulator's own bench had passed the same corner on another
    ramp. Fix (`spice/ldo.sp`): 20 mV of hysteresis (closes above 0.37 V, opens below 0.33 V),
    as a power-on detector has. The same deck by hand with the fix: vreg within 0.2 mV of its
    final 625.60 mV 0.39 us after the ramp began, no overshoot.

86. **The top of the range fell back to 5.23 GHz at ss with doubled wires** (DCO, rows
    `range_high` and the buffer bench's 5 GHz point). Cause: after the 4/3 ring (entry 81) the
    output buffer's first stage grew to 5/4 fins for the duty's spread (its dummies on the other
    two ring nodes with it) and the fine cells' source and drain now sit on the ring nodes
    (entry 83); bench `dco` at ss with `-D wires=2` (run B-9, 2026-12-21, development session)
    read fmax 5.23 GHz, still over 5.0, but band 0 at fine 32 only 4.86 GHz, so the buffer bench
    found no code for its 5 GHz point there (the buffer helper's run OB4 at ss, wires = 2,
    failed). Run RS-2 (the same day, a scratch deck of the DCO as in entry 81): the ring 5/4 as
    wide again (10/20/5 fins) gave 6.31 GHz at ss (wires = 2) but 2.56 GHz at ff at band 63 fine
    63 (row `range_low` at most 2.5); with the coarse unit at 0.92 fF, 2.33 GHz; at 1.0 fF,
    2.22 GHz, with the fine bank spanning 2.06 / 1.74 coarse units at tt / ss (wires = 2) and
    K_fine 6.45 MHz/LSB near 5 GHz at tt. Fix: ring 10/20/5 fins (`spice/dco_stage.sp`),
    coarse unit 1.0 fF (`spice/dco_cunit.sp`).

87. **Bench runs read leaves that changed under them** (development session of the regulator's
    issue). Cause: signoff's `cells.spice` includes the leaves from the working tree by path, and
    several helpers and the lead edited leaves while benches ran: run B-2 (buffer, tt) spans the
    edit of `spice/obuf.sp` at 21:50 (clk_out minus ph0's duty 1.99 % before it, -0.05 % after),
    OB-5 and the lead's model runs at ff (both wire loads) span the ring's resize at 23:31, whose
    ff model tables came out mixed (band 14 at vreg - 1 % faster at fine 16 than at fine 0; the
    model refused the table). Fix: no leaf is edited while a bench that includes it runs; a run's
    figures count only if the leaves' file times lie before its start (runs G-6, OB-6 and the CI
    run qualify; B-2, OB-5 and those model runs are not used).

88. **The output buffer's duty on the regulated DCO, third attempt** (rows `duty_low`,
    `duty_high`; the buffer helper's runs OB-2 to OB-6, `docs/obuf.md`). Causes and fixes in turn:
    the first rise after the stopped start reads 0.3-0.6 % low with the new fine bank, and the
    bench's 0.8-period cut took it for some seeds (fix: cut at 1.05 periods, 2.7 periods a seed);
    stage 1 at 4/4 fins put the mean about 1 point high (OB-3; fix: pmos 5 fins); the larger
    stage 1 slowed the ring 6 % and the bench's code search found no 5 GHz code at ss with
    doubled wires (OB-4; fix: the search also reads band 0's upper half); duty_low missed there
    at 44.89 % (OB-4b; fix: stage 2's nmos 12 fins, not 14). OB-6 on the committed tree: 46.17 /
    53.79 % at tt, 45.07 / 53.76 % at ss with doubled wires (worst over 0.665, the corner's vdd
    and 0.735 V). The level-restoring stage 2 still moves the duty by about 1.1 points over the
    supply range; nothing tried removed it (an LVT pmos cut it by a fifth but leaks).

89. **The compare deck at ss aborted in its uic start, and the whole-loop benches ran past their
    time-outs** (run R-4, the clean-clone CI of commit ae01201, 2026-12-21). The compare run at ss
    (wires = 1) stopped at 114 ps with "timestep too small" at the reference source's branch
    (`vref#branch`), inside the step guard's start window; not investigated (no time in the
    session). The loop bench reached its run's end (264.5 ns) after about 22 s a simulated ns with
    both sign-off runs at 5 + 4 jobs, but its 115-minute time-out stopped it before its figures;
    the compare run at tt passed its 100-minute time-out. Change (not yet run as a whole CI):
    compare at tt only (`benches/model.py`), compare's time-out 115 minutes, 4 + 4 jobs
    (`Makefile`). Open: the loop bench's first short run (about 15 minutes) could be dropped as
    `docs/loop.md` proposes.

## The whole-loop bench's lock and its time (2026-12-22)

90. **The whole loop did not lock at tt in run R-4** (row `lock`, bench `loop`; found reading R-4's
    waveforms after the run: its time-out had stopped the bench before its own figures). At
    wires = 1 the lock flag never rose in the 58 cycles; at wires = 2 it rose 190 ns after `run`
    (L-1 before the regulator: 130 / 142 ns). The TDC error, read from the fresh samples, pulled
    in from -8 as designed, overshot to +8, then sat at +4 / +5 (wires = 1) and +5 / +6
    (wires = 2) for 80 ns and decayed to +2 only by 207 ns / 163 ns: the loop's slow tail
    (Kp / Ki = 27 reference cycles at zeta = 1.2) holding e = delta / Kp against a preset that was
    delta = 1.07 fine LSB off. Cause: the preset search measures the DCO at an ideal vreg = vref,
    but in the loop the regulator's vreg sits about 0.4 mV under vref at the DCO's load, and the
    output ran 0.14 % (one fine LSB) slow at the preset code (period 200.26 ps before `run`); the
    preset was also an integer code. Fix (`benches/loopdeck.py`, preset_codes; `benches/loop_dco.sp`):
    one run of the DCO behind the regulator itself at the integer code gives f(regulated) /
    f(ideal), 0.99853 at tt (development run, 2026-12-22), and the fine preset takes the FINE
    register's 8 fractional bits on the curve scaled by it (tt, wires = 1: fine 22.02 for the old
    integer 23). A calibrated row carries a fraction too; the lock row's stress stays the TDC
    saturated at the start.

91. **The whole-loop bench's first short run cost 14.5 minutes of CI's critical path** (run R-4:
    preset search 5 min, the prerun 14.5 min, the loop deck 94 min, the floor deck about 5 min,
    against the 115-minute time-out). Fix (`benches/loop.sp`, control block; `benches/loop.py`): the
    deck pauses itself (`stop when`) at the first rise of the divided clock after `run`, measures
    it, sets the delay of a second reference source in series (`Vrefb`, a PULSE that gives every
    edge from the step on) and resumes: the prerun is gone. The delay goes through `alter` as
    text, so it carries six significant digits (0.05 ps at 40 ns). The search's DCO runs are
    3.5 ns (the 3rd to the 7th crossing) instead of 6 ns; the regulated run of entry 90 adds one of
    14 ns.

92. **Relock after the 100 C ramp timed out at ff** (row `relock`; entries 47, 54-57, 69;
    `rtl/pi_filter.sv`, `rtl/sequencer.sv`; the model on run R-4's six corner tables, 2026-12-22,
    helper session). In R-4 (ff, wires = 1) 20 -> 10 and 10 -> 19 timed out (10,000 ns) and
    10 -> 11 took 1,976 ns; at ff with doubled wires 20 -> 10, 10 -> 11, 10 -> 12 and 10 -> 13 timed
    out. Cause, read with a copy of the model that prints every stored row against the table's
    true lock code and traces each pair cycle by cycle (the unchanged logic gives R-4's ff figures
    bit for bit): after the ramp at N = 20 (three tracker hops, band 19 -> 16) rows 10-14 stood
    28 / 18 / 10 / 14 / 7.6 LSB below their lock codes and row 19 14 LSB above (wires = 2: rows
    10-13 22-44 LSB below, row 12 more than a band). The follower carries a slow drift as
    d X[N] / X[N'], X[n] = n^1.40, so row 10 takes 2.64 times N = 20's drift, where the ff table's
    ring moves it 2.2-2.3 times (tt rows stayed within 11 LSB); row 19's offset, 28.2 LSB measured
    between bands 21 and 22, is about 8 LSB wider than the steps it hops through hot (bands 17-18:
    20 LSB). A row further off than the saturated proportional step (4 Kp 8, about 10 LSB at
    N = 10) slips cycles, the TDC's sign alternates, and I moved about a third of Ki 8 a cycle
    (20 -> 10: I from 22.5 to 32.8 in 500 cycles, 50.4 needed); the re-search began 2 us unlocked
    and took about 110 us. Row 12 at wires = 2 has its lock code beyond fine 63 at its band (68.2,
    offset 23.7 LSB): no gain reaches it there.
    Tried: 4, 8 and 16 Ki on saturated samples over a change's whole blanking (to lock or 2 us).
    16 Ki cleared the ff time-outs at wires = 1 (ramp worst 485 ns) and left one at wires = 2
    (row 12), but slowed every relock from a good row (the first samples' phase error kicked I by
    up to about 1 LSB each): relock after calibration 176 -> 328 ns (tt), 216 -> 332 ns (ff), after
    the supply steps 197 -> 324 ns (tt), and it moved bandwidth, peaking (1.281 -> 1.303 dB at tt)
    and jitter through the loop's later noise draws. Rejected.
    Fix: (a) 16 Ki on saturated samples only once a change is still unlocked 80 ckr cycles after
    it (`pull_in`, the sequencer's PULL_CYCLES), to the first lock or 2 us; relocks from good rows
    lock within 20-60 cycles (84-236 ns on the six tables) and never see it; (b) with tracking on,
    a pull-in whose integrator sits at 63 (0) for 32 cycles moves the band one slower (faster) and
    I by the row's offset, as a tracker hop does, and the pull-in goes on. Runs of
    `lomvar_model --task all` built from the fix's worktree on R-4's six tables (seed 1): relock
    after the ramp 683 / 592 / 917 ns at wires = 1 (R-4: 1,207 / 935 / 10,000 with 2 time-outs)
    and 504 / 509 / 1,596 ns at wires = 2 (R-4: 884 / 509 / 10,000 with 4), no time-out; every
    other figure equal to R-4's to the printed digit (relock after calibration and supply steps,
    lock losses, bandwidth, peaking, jitter, monitor, characterization) except the ramp chain's
    median (up to +3.7 ns at tt, wires = 2: the chain's later pairs start from other phases) and
    the characterization's blind time after a change (17.2240 -> 17.2239-17.2241 us). Seeds 2 and 3
    (the ramp and its 110 pairs only, ff): the unchanged logic 3 / 4 time-outs, the fix none
    (worst 1,005 / 1,628 ns at wires = 1 / 2). Logic bench 57 passed; the model's tests 8 passed;
    generic cells (`yosys_cells`) 12,857 -> 13,183. Open: the rows themselves still end the ramp
    that far off at ff (the slow-drift weights and fixed per-row offsets), and w2's 10 -> 12
    (1,596-1,628 ns, one band move) has about 400 ns to the row's 2,000; no unit check of the
    pull or the band move yet.

93. **The floor deck aborted at 33 ns on a 4.000 ps grid** (bench `loop`, `benches/loop_floor.sp`;
    the development runs of entries 90-91, tt, both wire loads, 2026-12-22). With the preset's
    frequency now the target's 5.0 GHz, the step min(DCO cycle / 50, 4 ps) came out 4.000 ps
    exactly, a grid on which every corner of the reference's PWL lies (1 ns + 2k ns and 10 ps
    later); the open-loop floor deck reached the corner at 33 ns a rounding error short, took a
    5e-24 s step and stopped with "timestep too small" at `v.xcode.vf62#branch` (the loop deck,
    whose guard's breakpoints move its grid, ran through). Earlier runs had 3.99972 ps from the
    measured 5.0004 GHz. Fix: the largest step is 3.9996 ps (`TMAX_S`); the same floor deck at
    3.9996 ps ran its 131 ns through. The floor deck now also runs beside the loop deck, not after
    it (entry 91).

## The clean-clone run of the regulated loop (2026-12-22)

94. **model_relock at tt with doubled wires: 22.24 % against 20 %** (bench `compare`, run R-5, the
    clean-clone CI of commit 76356e4; the review's run RV-4 of commit dab694b read the same
    figure). The transistors relock 107.95 ns after the step 19 -> 20, the model 83.95 ns; the
    trajectories agree within 1.05 %, and at wires = 1 the two relock times agree within 0.01 ns
    (84.05 ns). The transistor deck starts -76.3 ps from its reference edge where the calibrated
    state asks +2.64 ps (wires = 1: +22.8 ps against -3.49 ps). Cause, as the design review's Q9
    reads it (not traced in this project yet): the model's first code change after the RATIO
    write lands one reference cycle before the transistors' (1.3 against 5.3 ns after the write),
    and the start phase the deck reaches differs from the calibrated one. Fix: not made here; the
    issue that brings the comparison to every corner takes it (the cycle of the first change and
    the start phase in the model). Pending: lomvar:spec:model_relock.

## The whole sign-off inside CI's minutes (2026-12-22)

95. **The model's relock against transistors missed by 10-23 % at tt and ss** (bench `compare`;
    design review Q9; entry 94). Read in R-5's tt run with doubled wires: the trajectories agree
    cycle by cycle (the code changes in the same reference cycle in both; the review's "a cycle
    early" was the two files' time stamps), but the transistor DCO ran 0.06-0.09 % faster than the
    model's at the same codes from the first cycle after `run` on, so its first divided edge after
    the divider's restart came 16 ps earlier (-39.4 against -23.6 ps) and the loop's slow tail
    (about 2.5 ps a cycle) held the lock flag six cycles longer. Cause: the model's vreg came from
    the regulator's DC operating point under a behavioural load (the DCO's mean current and its
    slope), 619.43 mV at tt, while under the ring's real current, pulses at 5 GHz, the regulator
    sits 0.10-0.15 mV higher (619.55 mV in every tt deck of R-5; 612.40 against 612.25 mV at ss),
    and the ring moves 0.34 % a mV. Fix: one 14 ns transient of the regulator with the DCO running
    at the load code, started at the DC point (benches/model_ldo_run.sp, `ldo_run` in
    benches/model.py), moves the model's vreg at every supply by its offset (+0.12 / +0.10 /
    +0.15 mV at tt / ss / ff, wires = 1; +0.12 mV at tt with doubled wires). The same transistor
    runs (CK-2, CK-4, CK-5: the new compare deck, R-5's tables and calibrated state) against the
    model before and after: ss 96.0 / 124.0 ns (22.6 %) -> 124.0 / 124.0 ns (0.01 %), trajectory
    2.77 -> 1.23 %; tt with doubled wires 104.1 / 116.1 ns (10.3 %) -> 112.1 / 116.1 ns (3.4 %);
    tt 108.0 / 124.0 ns (12.9 %) -> 119.9 / 124.0 ns (3.2 %). A first version started the
    transient from vref, where at ss the regulator had not settled by 14 ns (612.86 mV): the model
    then relocked in 248 ns against 124 ns. The model bench takes the same offset.

96. **The compare deck at ff still aborts** (bench `compare` at ff; the fourth and fifth recorded
    attempts after entry 84's three; runs CK-3, CK-6, CK-7, CK-8, 2026-12-22, development session).
    CK-3, the new deck at ff (R-5's ff tables and calibrated state): "singular matrix: check node
    xtop.xdco.fr57" and "n.xtop.xdco.xf57.nvp#di" (the internal drain node of a fine cell's pmos,
    whose source and drain both sit on the ring node), then "Timestep too small" at 44.33 ns, 17 ps
    after a fall of ckr and 2 ns from any logic event; the review's run had the same at fine driver
    17 at 79.15 ns. CK-6, the same with `rshunt = 1e12` (the model bench's DCO decks run with it):
    "singular matrix" at the thermal node of a divider transistor (xtop.xdiv.xc1.nmpc#t) and the
    abort at 31.11 ns, 0.83 ns after a ckr rise. The aborts come at no edge the step guard knows,
    at internal nodes of the kit's BSIM-CMG devices once trap's step has collapsed. CK-7 (the
    Sparse solver in place of KLU) aborted at 44.3308 ns, where CK-3 did (44.3312 ns), at the same
    node: the instant is the circuit's, not the solver's. CK-8 (trap with xmu = 0.4, a little of
    backward Euler's damping) aborted at 23.02 ns at xtop.xdco.xf59.nvp#di. Not fixed (the fine
    cell's pmos with source and drain on one node, Vds = 0 inside the device, is the suspect; a
    change of the DCO's cell is not in this issue): compare at ff stands in signoff/pending with
    this entry, and CI still runs it (it fails in about 15 minutes, at its abort).

97. **The loop bench's preset search stopped below about 2 GHz** (bench `loop` at N = 10 or at ss;
    design review Q10; run PS-0, 2026-12-22, development session). Its DCO runs had fixed lengths
    set at tt for N = 20: 3.5 ns for the search, whose 7th rise comes 6.3-7.0 periods in (lost below
    about 1.8-2.0 GHz: at tt N = 10 the search failed its measure at coarse 47, 1.87 GHz; at ss every
    first probe, coarse 31 at 1.71 GHz, was past it), and 14 ns for the regulated run, which needs
    16 rises after 10 ns (lost at N <= 15 at every corner); the crossing times also came through a
    six-digit echo (up to 3.3e-5 of the regulated frequency). Fix (benches/loop_dco.sp,
    benches/loopdeck.py): each run pauses at every crossing and stops at the rise it reads, bounded
    by the slowest code's time, and the interval comes from one trig/targ measure; runs PS-1 to PS-10
    found the presets at N = 10, 15, 20 at tt, ss, ff and at ss with doubled wires (docs/loop.md).

98. **A stepped DCO run reads wrong where a code change switches coarse units off** (benches `dco`
    and `model`, runs DB-5 and MB-0, 2026-12-22, development session). A unit switched off in the
    middle of a run keeps its net near 0.45 V instead of its settled vxoff (docs/dco.md), so the
    next points read fast: (32, 0) +0.089 %, a carry's step 2.129 against 2.204; the model bench's
    trial of fine codes stepped in one run read 0.13 % slow at coarse 17 and 0.40 % slow at coarse
    21 fine 63, and 0.36 % fast after a coarse step (cause of the fine-step offset not found).
    Fix in the DCO bench: a step switches at most 3 coarse units off (a larger carry starts a new
    transient), every code within 0.06 % of one run a point (DB-6 to DB-10); the model bench keeps
    one run a point. Also seen there: ngspice's `meas ... when ... td=` skips a crossing inside the
    first step after td and misplaces one in the second (0.62 ps at (8, 0) in DB-2): the stepped deck
    measures again from four steps before the crossing; the one-run-a-point path still used by the
    buffer and model benches keeps it (R-5's ff point (2, 0) reads about 0.28 ps long).

99. **The regulator's Schmitt stage stopped ngspice at its switching point** (bench `ldo`, the
    precharge switch's development runs at every corner, 2026-12-22; design review Q4). With the six-FinFET
    Schmitt's feedback wired directly the transient stopped ("timestep too small") where the stage
    flips, at the 1-2 ns steps the model bench's start-up deck allows; a copy of the kit's model
    with its bulk terms off ran through. Fix: a 3 Mohm x 100 fF low-pass on the feedback devices'
    gates (300 ns, no move of the DC switching points). Also: the first precharge switch, an LVT
    pmos, leaked across the 11.5 Mohm filter resistor like 4.8 Mohm at ss and raised vreg's noise
    to 5.89 nV/sqrt(Hz) against the plan's 6 (RVT: 5.65); at ff the bench's DC sweeps failed to
    converge until they ran one load a run from a nodeset, with a retry on a grid offset by 0.5 mV
    (docs/ldo.md). The model bench's power-up deck (benches/model_ldo_start.sp, at most 2 ns a step)
    then stopped the same way at the flip, 1.49 us at tt under the model bench's own DCO load (run
    V-1, the merged branches at tt, 2026-12-22); it passed at 0.5 and 0.2 ns at tt, ss and ff, and
    runs at 0.2 ns now.

100. **An edit of the buffer bench's deck reached a run in progress** (bench `buffer`, run O-1,
    2026-12-22, development session): the script ran benches/buffer.sp from the source tree for
    every seed, so replacing the deck mid-run broke seed 25 ("ngspice exit 1"). Fix: the bench
    copies its deck into the run folder at the start and runs the copy.

101. **The FinFET precharge switch broke the regulator's DC operating point at ff** (benches
    `model` and `compare` at ff; run R-6a, the clean-clone `.ci/run` of commit 1b82a6e, stopped by
    hand after 23 minutes, 2026-12-22). The switch of design review Q4 (a pmos of 8 fins behind a
    six-FinFET Schmitt stage, branch budget-ldo; entry 99) passed the regulator's own bench at every
    corner, whose operating points start from nodesets and sweeps made for it, and the whole-loop
    deck's uic start at tt and ff (runs L-3b and a compare start at ff to 37.5 ns). But the model
    bench's DC deck (benches/model_ldo_dc.sp: `op` at vdd 0.665 V, the corner's and 0.735 V) failed
    at ff: "Transient op failed, timestep too small", trouble at xldo.npor. A nodeset of the
    Schmitt's nets, with vreg and vf at vref and the node between its pmos held, still failed;
    it converged only with rshunt 1e11 or 1e10 on every node, which moved vreg by 0.1-1.1 mV through
    the 10 Mohm filter (0.03-0.4 % of the ring's frequency): not a fix. The compare bench at ff
    failed on it in R-6a, and the model bench at ff, whose rows are not pending, would have failed
    the same way at both wire loads. Taken back out (the revert of the branch's merge); the cell,
    its bench changes and its notes stay on branch budget-ldo. Pending Q4.

102. **Verilator opened a table latch before the edge's flops had sampled** (the per-ratio table
    as latches, rtl/regs.sv, issue 20; a standalone test in the simulator, development session
    2026-12-23). A latch opened by a gated clock computed from `ckr` is evaluated before the flops
    of that edge, so it passed the write register's value from before the edge, and a flop reading
    the row at that edge took it: neither the row's old value nor its new one. In the silicon the
    reading flop takes the old row (the gate's and the latch's delays). Fix: the latches' gate,
    `rtl/cg_icg_lat.sv`, has a second output for Verilator, the same pulse updated with the flops,
    so the latch opens after the edge's flops have sampled; in the flow both outputs are the one
    GCLK of the kit's ICGx1. Checks `rr_gated_write_latency`, `rr_row_read_at_its_write_edge`.

103. **The loop model lost every register write behind the clock gates** (the model bench at tt,
    run M-1 of the table's branch, stopped by hand after 12 minutes with calibration unfinished at
    12 ms). The C++ model raises `ckr` and sets `reg_we` in one evaluation, and the behavioural
    gate's enable latch, open while `clk` is low, had already closed on the new clock, so no gate
    opened. Fix (rtl/cg_icg.sv, behavioural branch only): the latch is open while the clock was
    low before the evaluation, as the kit's cell samples its enable up to the edge.

104. **The logic bench's generic Yosys read failed on the kit's clock gate** (check `yosys_read`,
    commit 1c4371b). read_slang always defines `SYNTHESIS`, so `cg_icg` instantiates ICGx1, which
    a read without the kit's Liberty does not know. Fix: the read takes a black box of the cell
    first (`read_verilog -lib rtl/tests/kit_cells.v`); the flow reads the Liberty itself.

105. **Gated groups with a non-zero reset value did not load it in the model and d_cosim**
    (issue 20's branches). Their reset is low from time 0, so an `always_ff @(posedge gclk or
    negedge rst_n)` sees no falling edge and runs its reset branch only at a clock edge, which a
    closed gate never gives: `track_en` started at 0, band search's coarse 32 and the sequencer's
    next ratio 20 did not load. Fix: every gate's SE is the reset (the gates pass the clock while
    the reset is held); the silicon's asynchronous reset does not need it. SE is then not free
    for scan.

106. **Gain normalization started each ratio on a stale band for a cycle** (found by rebuilding the
    model at each commit of the lean datapath, development session 2026-12-23). gain_norm kept its
    own copy `c` of the band code and drove it in the first cycle of every normalization: the
    previous ratio's band (band 0 at N = 10). Removing the copy (the band from band search, shared)
    removed the glitch; the model's bandwidth at N = 15 moved from 9.88 to 9.43 MHz at tt (G read
    3 % higher there), inside 8-12 MHz.

107. **The benches' preset starts were refused once the table's rows had no reset value**
    (bench `logic`'s `cosim_smoke`, merged logic of issue 20). The loop and compare benches and the
    cosim smoke wrote only the table fields that differed from the old reset values (Kp 0x0400, Ki
    0x0800, offset 0 left out), so the row was never valid and the start was refused with err_row.
    Fix: every field of a row is written (benches/loop.py `row_writes`, tests/cases/
    cosim_smoke_regs.vec, whose start moves from 31.1 to 43.1 ns); the model's writers already
    wrote all five.

108. **Pin access on abutted ASAP7 cells took 4.6 minutes, twice a flow run** (runs FL-1, FL-2,
    docs/flow.md). Abutted, the cells' M1 pins form long groups whose access patterns the router
    works out jointly, in global route and again in detailed route. Fix: one site of padding each
    side of every cell in global and detailed placement (0.6 minutes), place density 0.70 for the
    same spread.

109. **The compare deck at ss aborted in its uic start** (bench `compare` at ss, wires = 1, run R-7,
    the clean-clone CI of commit 52f9039, 2026-12-23). ngspice stopped the transient at 0.114 ns,
    before any register write (the first at 5.5 ns), with no message in the deck's log but "tran
    simulation(s) aborted"; in R-6 the same deck at ss ran to its lock flag (0.006 %). The tt decks
    at both wire loads and the loop bench ran as before. A suspect, not checked in this session: the
    merged logic's ports before the first clock edge (the coarse code reads 32 where the table in
    flops gave 0, as the table's branch found), against the deck's uic initial conditions made for
    the older start. Not fixed; pending lomvar:spec:model_relock and model_trajectory at ss.

## The duty at the codes the loop runs (issue 32, 2026-12-23 and 24)

110. **Output duty below 45 % at the codes the loop runs; the fix found moved the transistor loop's
    lock out until the loop filter's pull-in was mended** (rows `duty_low`, `duty_high`, `lock`;
    benches `buffer`, `loop`, `model`; issue 32; fixed in the sixth attempt, below). The buffer bench read each target in the upper half of the band whose fine-32 point
    lay just above it (tt, 5.0 GHz: band 8, fine 54), while band search runs the loop in the next
    band at fine 20-35 and the tracker holds fine codes 9 to 54 before it hops. With the bench
    reading band search's band, calibration's fine code and the tracker's two outermost codes at
    0.665, 0.70 and 0.735 V (run DU-0, wires = 1), `duty_low` missed at every corner: 44.64 /
    44.36 / 44.58 % at tt / ss / ff, each at 5.0 GHz, fine 9, 0.665 V. Causes: (1) `clk_out`'s
    duty rose about 0.035 point a fine LSB (1.6-1.7 points from fine 9 to 54): a fine cell's pmos
    inverts while its node is above |Vtp|, so a cell on ph0 slows ph0's fall more than its rise,
    and OBUF reads ph0 (on ph1 and ph2 the cells' effects cancel); (2) the duty rose about 1.1
    points from 0.665 to 0.735 V through stage 2's level restore; (3) a sigma of 1.0-1.06 % (ring
    and OBUF about 0.73 % each). Development runs, on a harness deck of DCO + OBUF at static codes
    (nominal unless named): DX-1, the spread split at tt, 5 GHz; DX-2, OBUF sizes against the
    supply's effect (stage 1 10/8 with stage 2 12/24: 0.78 point over the supply range against
    1.14; a stage 3 of 36 fins brought it back to 1.10); DX-3, fine cells and where they sit (per
    fF of linear load at 5 GHz, tt: +0.39 point of duty on ph0, -0.60 on ph1, +0.46 on ph2; an
    SLVT pmos cell alone: 1.42 coarse units of fine range at ss and a ring 27 % faster at band 0);
    DX-4, fixed loads on ph0; DX-5 and DX-6, stage 2's nmos fins and the final cells. Attempts:
    - Fine cells on ph1 and ph2 only (pmos 4 fins, so the band overlap held: 3 fins left 9.7 % at
      ss, run DK-1), OBUF 8/8, 12/20. The duty was flat in the fine code and both rows held with
      1.05-1.9 points of margin (run DU-1, every corner, both wire loads), but ph0 became the
      lighter node: a coarse unit on ph0 weighed 1.5-2 times one on ph1 or ph2 at the 5 GHz band
      (band steps 5.0 and 10.5 ps in turn at tt), the band offsets the tracker learns at
      calibration differed from band to band (16 and 33 LSB at N = 18 and 19), and the model lost
      lock once on the 100 C ramp at tt, N = 15 (run DR-1, row `tracking`). Not kept.
    - The coarse units on ph1 and ph2 only as well: the bands even, but band 63 at ff 2.44 GHz at
      fine 11 (row range_low at the edge) and the nominal duty 3 points lower at 2.5 GHz than at
      5 GHz. Not kept.
    - A fixed dummy of 21 fine cells on ph0: the bands even (7.5-8.7 ps), the top of the range
      4.47-4.57 GHz at ss with doubled wires (row range_high missed). Not kept.
    - The fine cells on all three nodes, ph0's 21 a cell of their own whose pmos and nmos both
      switch on with the bit (its own RVT 1/1 inverter makes the true bit on vreg; pmos and nmos
      SRAM-flavour, 1 fin each, so its step is 1.1 times the others'), so they load ph0's whole
      swing and the duty moves 0.15 point from fine 9 to 54; an always-on load on ph0 (pmos RVT 8,
      nmos LVT 14 fins) makes up what the lighter cells leave, so the bands step as before
      (7.7-8.6 ps at bands 5-10, tt); OBUF 8/8, 12/25, 18/18, 54/54 (the dummies 8/8, 2.04 fF);
      44 devices more in the DCO (415). The duty rows held at every corner and both wire loads
      (run DU-3: `duty_low` 46.37 / 47.10 / 45.95 % at tt / ss / ff with wires = 1, 46.36 /
      46.69 / 45.83 % with wires = 2; `duty_high` 53.48 / 54.00 / 52.79 % and 53.57 / 54.24 /
      52.82 %; sigma 0.86-1.00 %), and with stage 2's nmos at 28 fins (run DR-2: benches dco,
      model and compare) range, overlap, bandwidth, peaking, jitter, relock and tracking held at
      every corner (tt, wires = 1: fmin 1.431 GHz, fmax 7.774 GHz, overlap 46.1 %; ss with doubled
      wires 0.833 / 6.051 GHz, overlap 33.7 %; model jitter 4.05 ps; compare relock_err 10.3 %).
      But the whole transistor loop at tt missed `lock` (run DL-2, wires = 1: lock flag 197.2 ns
      after `run`, TDC error up to 3 LSB in the last 32 cycles), where the circuit as it stands
      locks (run DL-1, the same bench the same day: 145.3 ns, error within 1 LSB). Not kept.
    Why the lock moved: both loops pull in with the TDC saturated at -8, where the filter takes 4 Kp
    (about 62-64 MHz off, 7 LSB of phase a reference cycle), and the phase crosses zero one sample
    late. On the present DCO the last sample before the crossing read -6, the next +1, and the
    overshoot peaked at +7; on the attempt's DCO (K_fine 6.35 MHz a LSB at the preset, band 8 fine
    32.03, against 7.05 MHz at band 9 fine 22.04) it read -4, then +3, and the overshoot reached +8
    twice: the 4 Kp boost then kicked the loop 60 MHz the other way, the error swung to -5, and the
    integrator's tail held it at +2 to +3 for about 50 ns and at +1 to +2 after (fresh errors: -8
    x 8, -4, 3, 8, 8, 6, -1, -5, -5, -4, -3, -2, 0, 1, 1, 2 x 6, 3 x 3, 2 x 3, 1 x 7, 2 x 3, 1 x 7,
    0 x 4 at the run's end). Where the crossing lands is set by the start phase
    and the saturated step to within a few ps, so whether the pull-in's overshoot saturates the TDC
    is a matter of a few ps: the lock row's margin at tt is one LSB on the present DCO (overshoot
    +7 of 8), and any change that moves the ring's frequencies (any duty fix does, through ph0's
    load) may push it over. The lock's dependence on the pull-in overshoot (design review Q12: the
    integrator takes Ki on saturated samples; no bound on the overshoot) has to be fixed in the
    logic before the DCO and OBUF can change; pending duty_low and Q12.
    Fifth attempt (2026-12-24, branch `i32`, commit b9865b6, not on main): the fourth attempt's DCO
    and OBUF with the loop filter's conditional integration (design review Q12: while the loop
    pulls in and no change's pull-in runs, a saturated sample leaves the integrator as it is, for
    at most 32 such samples until the next lock) and the model bench's two fixes below. A
    discrete-time replay of the pull-in (the phase from the fine code with two reference cycles'
    delay, a 7 ps TDC step, the design gains; a development script) gave DL-2's shape, and with the
    integrator held no tail past 1 LSB. Logic bench: 130 of 130 checks, `yosys_cells` 12,600
    (12,551 before). Its clean-clone CI, run R-10 (2026-12-24, both sign-off runs side by side):
    the transistor loop locked at tt at both wire loads (lock flag 133.1 / 125.2 ns after `run`,
    errors within 1 LSB over the last 32 cycles; fresh errors at wires = 1: -8 x 8, -5, 2, 6, 7,
    6, 5, 3, 2, 0, 0, then -1 to 0), both duty rows held with wires = 2 at every corner (45.83-54.24
    %), model_relock was met at ss with wires = 1 as well (14.28 %; the compare deck ran through its
    uic start), jitter 4.06 / 4.46 ps. But the model bench at ss with doubled wires stopped on its
    own check of the regulator's step ("the dn step starts at 0.611961 V, the DC run gave 0.612442
    V", 0.48 mV against the 20 uV it allows, the DCO's load 92.3 uA + 458.2 uA/V), so every model
    row at ss with wires = 2 had no value (SIGNOFF FAIL at wires = 2) where the circuit on main
    measures them. Read from that run's files: the step run at 0.735 V sat at 0.611960-0.611961 V
    over its whole 100 ns before the step, within 22 uV of the DC run's point at 0.665 V (0.611939
    V), while the DC run put 0.735 V at 0.612442 V, 0.50 mV higher (the regulator's DC rejection
    at tt, -56 dB in run R-9, gives about 0.1 mV for 70 mV). The DC run's deck, rerun by hand
    from that run's folder with its operating points in another order (development session):
    `op` at 0.735 V first gave 0.611963 V, then 0.665 V 0.611939 V, then 0.735 V again 0.612442 V.
    That reading was taken then as two operating points; it is not one (below). Not landed:
    a row measured on main may not go unmeasured (issue 32); the rest of R-10 (wires = 1's DCO,
    TDC, divider and logic benches) had not ended when this was written.
    Sixth attempt (2026-12-24, the same design; branch `i32` did not survive its session, so the
    DCO, OBUF, filter and bench changes were written again from this note: the whole-loop bench's
    preset line reads band 8, fine 32.03, K_fine 6.35 MHz a LSB, as DL-2's did): the regulator's
    DC point. The precharge switch is open at DC (its control, v(vdd) - v(npor), is 0 V there, below
    the 0.33 V at which it opens), so it holds no second state. With tight tolerances (reltol
    1e-7, vntol 1e-9, abstol 1e-15) `op` at ss, doubled wires, 0.735 V, under 92.3 uA + 458.2
    uA/V reaches 0.611962 V from every nodeset on vreg from 0.60 to 0.62 V: one operating point,
    the step run's. ngspice stops Newton once an iteration moves each node by less than reltol
    of its voltage (1e-3, about 0.6 mV at vreg), and each `op` of the DC deck starts from the one
    before, so an `op` may stop up to about that far from the point; R-10's 0.612442 V, 0.48 mV
    off, is within it. With the load rounded to those figures the default tolerances read
    0.611964 V in the deck's order (R-10's load to more digits was not kept, so its 0.612442 V was
    not reproduced), and the points moved 10-17 uV with the order of a sweep. Fix: the DC deck
    (`benches/model_ldo_dc.sp`) runs its three points at reltol 1e-6, vntol 1e-9, abstol 1e-15:
    in either order they agree to 1 uV at ss, tt and ff (development runs on the corners'
    headers, 2026-12-24), and the 20 uV check stands. The model bench's two fixes (the DCO deck's
    window from the second crossing; the regulator step's steady check over the second half of
    the time before the step, where the transient's own start from its default-tolerance `op` has
    settled) are in with it. Its clean-clone CI, run R-11 (commit aa979df, 2026-12-24): the model
    bench ran through at every corner and both wire loads (at ss with doubled wires: vreg 611.932
    mV at DC under 92.3 uA + 458.2 uA/V), both duty rows held at every corner and both wire loads,
    and the transistor loop locked at tt at both (133.13 / 125.22 ns after `run`, within 1 LSB);
    figures in the README and the datasheet. Fixed.
    Bench faults found on the way:
    - fixed: the buffer bench's derived duty at another supply took the nominal copies' shift,
      which holds the DCO at the corner's vdd; the check seeds, which move the whole deck's vdd,
      shifted 0.19 point further at ff (0.665 V, run DU-1): their mean shift less the copies' now
      moves every code point there;
    - fixed: the buffer bench read a segment's end, printed to 6 digits, 1 fs before the edge the
      deck had stopped on (tt, wires = 2, seed 1117, run DU-1): the run failed; a 0.1 ps
      tolerance now, and the last segment runs a tenth of a period on for the copies' edges;
    - fixed in the model bench, not in the other benches (pending meas_td_first_crossing): ngspice
      45's `meas ... when ... td=T` misplaces the first crossing after T when T falls within about
      a step before it (0.39 ps late at ff, band 0, a 2.27 ps step) and misses it when T falls just
      after the step's start: on this DCO the model bench's DCO deck read a period 0.35 % long and
      stopped on its own cross-check at ff and at ss with doubled wires; its deck and script now
      read the window from the second crossing (run DR-2 did so);
    - fixed: the model bench's regulator step checked vreg steady over the whole 100 ns before
      the step, the transient's own start from the operating point included: at ss with this
      DCO's load (92 uA) vreg moved 13 uV in its first 20 ns (the check allows 10 uV), under 1 uV
      after 40 ns; it now reads the second half of that time (as run DR-2 did).

## The logic in Icarus (issue 33, 2026-12-24)

111. **The logic did not elaborate in Icarus, so no four-state reset test could run** (bench
    `logic`, check `reset_x`, issue 33; Icarus Verilog 13.0). `iverilog -g2012` stopped on
    `lomvar_core` with five "This assignment requires an explicit cast": three assignments in
    `rtl/gain_norm.sv` and `rtl/sequencer.sv` gave an enum state a conditional between two of its
    constants (`st <= qk ? G_DIV_G : G_DIV_OFF;`), which Icarus types as the enum's base integer;
    Verilator and Yosys's read_slang take it. The bench's random-reset checks run in Verilator,
    two-state, which cannot show an unknown. Fix: the three assignments as if/else. Runs of the
    bench: 129 passed, 1 failed (reset_x, no figure) before the fix; 130 passed after it,
    `reset_x_outputs` = 0, every loop figure the same, `yosys_cells` 12,565 -> 12,551 (the same
    logic: Yosys's equiv_simple proves every point of the old and new core equal but the table's
    latches, which it does not reach, and whose inputs it proves).

## The pull-in's overshoot (design review Q12, issue 32, 2026-12-24)

112. **The loop's integrator took Ki on the saturated samples of a pull-in, so the overshoot's tail
    held the error off zero in the lock window** (row `lock`; bench `loop`; design review Q12; logic
    `rtl/pi_filter.sv`). A pull-in from the preset crosses the phase's zero with the TDC saturated
    at -8, where the filter takes 4 Kp 8 (about 62-64 MHz, 7 LSB of phase a reference cycle), and
    each of those samples also moved I by Ki 8. Past the crossing, I held that bias; when the
    overshoot saturated the TDC the other way, the 4 Kp boost kicked back, and the tail held the
    error at +2 to +3 LSB for about 50 ns (run DL-2 on issue 32's DCO: lock missed, entry 110). On
    the DCO before it the overshoot peaked at +7, one LSB under saturation (run DL-1), so the lock
    row held by one LSB. A discrete-time replay of the pull-in (the phase from the fine code with
    two reference cycles' delay, a 7 ps TDC step, the design gains; a development script, not
    kept) gave DL-2's shape, and with I held on saturated samples no tail past 1 LSB. Fix:
    conditional integration: while the loop pulls in or settles after a hop (`sat_fast`) and no
    commanded change's pull-in runs (`pull_in`, which takes 16 Ki instead), a saturated sample
    leaves I as it is, for at most 32 such samples until the next lock (a start further off than
    4 Kp 8 pulls gets its integrator back). In lock nothing changes, so bandwidth, peaking and
    jitter are the linear loop's as before. Logic bench: 130 of 130 checks, `yosys_cells` 12,611
    (12,551 before; development run, 2026-12-24). Run R-10 (fifth attempt, 2026-12-24): lock flag 133.1 / 125.2 ns after `run` at
    wires = 1 / 2, every error within 1 LSB over the last 32 cycles (fresh errors at wires = 1:
    -8 x 8, -5, 2, 6, 7, 6, 5, 3, 2, 0, 0, then -1 to 0). Run R-11 (the same design written
    again, commit aa979df): 133.13 / 125.22 ns, within 1 LSB, the pull-in starting at -8 at both.

