* Lomvar whole-loop bench: the analog top (spice/lomvar.sp) on transistors, the logic (rtl/,
* Verilated) through d_cosim, and beside them an open-loop copy of the DCO and output buffer at one
* fixed code, whose edges give the numerical floor of the jitter figures at the same time steps.
*
* A plain deck: copy it into a run folder beside its small included files and run
* `ngspice -b loop.sp` there. benches/loop.py writes them (bench `loop`, and `--compare`):
*   loop_paths.inc   the corner's header, the leaf netlist, the levels, the dco_code helper
*   loop_cosim.inc   the logic's d_cosim .model (the library's path)
*   loop_param.inc   .param lines (codes, N, times, step) and the .csparam copies the control reads
*   loop_ref.inc     the reference: 250 MHz, 10 ps edges. Compare mode: one PWL source Vref with
*                    the phase step in it. Bench `loop` (auto = 1): Vref's PWL holds the edges
*                    before the step and then stays low, and Vrefb in series (a PULSE, idle until
*                    then) gives the edges from the step on, its delay set by the control block
*                    below once the first divided edge after `run` is known
*   loop_regs.vec    the register writes: d_source rows of rst_n reg_we reg_addr[0..3] reg_wdata[0..15]
*   loop_ic.inc      the .ic lines of the regulator's uic start (vreg and the vref filter's node
*                    settled, the one-shot open; the table LDO_IC in benches/loopdeck.py)
*   loop_pre.inc     compare mode: the bench clock and select that feed the logic's clock ckl
*                    before `run` (benches/loopdeck.py write_pre); a comment line otherwise
*   loop_guard.inc   the step guard: breakpoints over the start, after each edge of the TDC's
*                    flop clock and after each rise of ckr (below; GUARD_* in benches/loopdeck.py)
* Parameters it reads: vdd, vref (header); tstep tstop tw0 (s); flr (1: the open-loop copy is in);
* flr_coarse flr_fine (its code); auto (1: the start below), trun (the `run` write's row), start_s
* (the first divided edge asked this far before its reference edge), tref1x (that reference edge's
* mid-level crossing before the step), tlim (no divided edge by then fails the start); compare
* mode: pre (1: the logic's clock through ckl, loop_pre.inc), tlk and tafter (the lock stop below).
* It writes loop.dat (clk_out locked fault ref div ckr ebus vreg, wrdata columns), loop_floor.dat
* (the copy's clk_out) and the supply currents' means over [tw0, tstop] as .meas lines.
.include loop_paths.inc
.include loop_param.inc

* supplies, one a block, so the bench reads each block's power: vdco feeds the regulator and,
* through it, the DCO and the output buffer's first stage (spice/lomvar.sp)
Vsdco vdco 0 {vdd}
Vstdc vtdc 0 {vdd}
Vsdiv vdiv 0 {vdd}
Vsret vret 0 {vdd}
Vsbuf vbuf 0 {vdd}
* the regulator's reference input at the corner's vref (the node is not named vref: no net is
* named after a parameter, docs/failures.md 1; Vref is the 250 MHz reference clock below)
Vlref vlref 0 {vref}
Ven en 0 PWL(0 0 20p {vdd})
.include loop_ref.inc

Xtop ref en c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ p0 p1 p2 p3 s hold q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ckr div clk_out
+ vdco vtdc vdiv vret vbuf vlref 0 lomvar
* the load the specification gives the output
Cload clk_out 0 20f
.include loop_ic.inc
* The step guard (design review N6; docs/failures.md 53, 60; docs/loop.md): on each edge of the
* TDC's clock buffer input (node xtop.xtdc.r8, read by an adc_bridge) a chain of 2 ps digital
* buffers drives dac_bridge outputs whose every edge is a breakpoint, so over the 40 ps in which the
* clock moves and the 16 sense-amplifier flops resolve (rise) or precharge (fall) trap's steps are
* 0.2-0.8 ps, each breakpoint's first one first order; a dummy PWL source puts a breakpoint every
* 1 ps over the uic start's first 200 ps, where they resolve from the all-zero state. At ff the
* flops resolve inside one 4 ps step, which trap's truncation test never shortened: the run
* aborted. The same 2 ps breakpoints cover 40 ps after each rise of ckr, when the logic's outputs
* (the DCO's code, the divider's controls) switch together and the DCO's drivers and banks follow:
* at ff a run aborted there, at the edge that took `run` (docs/loop.md, C-4). The windows follow
* the deck's own edges, at every ratio, corner and phase.
.include loop_guard.inc

* The logic through d_cosim (rtl/README.md: one input vector vin[40:0], one output vector
* vout[92:0], bit 0 first). Compare mode (pre = 1): the logic's clock comes through ckl, which
* is a bench clock of 1 GHz while the table's rows go in before `run` and ckr itself from a
* moment when both are low, before `run` (loop_pre.inc, benches/loopdeck.py write_pre): the deck
* starts a few reference cycles before its ratio step, not after 14 writes on ckr (about 70 ns).
.include loop_pre.inc
.if (pre == 1)
Ain [ckl div ref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [d_ckr d_div d_ref d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15] a2d
.else
Ain [ckr div ref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [d_ckr d_div d_ref d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15] a2d
.endif
Asrc [d_rst d_we d_a0 d_a1 d_a2 d_a3 d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7 d_w8 d_w9 d_w10 d_w11 d_w12 d_w13 d_w14 d_w15] vsrc
Alogic [d_ckr d_div d_ref d_rst d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ d_we d_a0 d_a1 d_a2 d_a3 d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7 d_w8 d_w9 d_w10 d_w11 d_w12 d_w13 d_w14 d_w15]
+ [d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_r6 d_r7 d_r8 d_r9 d_r10 d_r11 d_r12 d_r13 d_r14 d_r15
+ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5
+ d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18 d_f19 d_f20
+ d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30 d_f31 d_f32 d_f33 d_f34 d_f35 d_f36 d_f37 d_f38 d_f39 d_f40
+ d_f41 d_f42 d_f43 d_f44 d_f45 d_f46 d_f47 d_f48 d_f49 d_f50 d_f51 d_f52 d_f53 d_f54 d_f55 d_f56 d_f57 d_f58 d_f59 d_f60
+ d_f61 d_f62 d_p0 d_p1 d_p2 d_p3 d_s d_hold d_locked d_fault] logic
Aout [d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_r6 d_r7 d_r8 d_r9 d_r10 d_r11 d_r12 d_r13 d_r14 d_r15
+ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5
+ d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18 d_f19 d_f20
+ d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30 d_f31 d_f32 d_f33 d_f34 d_f35 d_f36 d_f37 d_f38 d_f39 d_f40
+ d_f41 d_f42 d_f43 d_f44 d_f45 d_f46 d_f47 d_f48 d_f49 d_f50 d_f51 d_f52 d_f53 d_f54 d_f55 d_f56 d_f57 d_f58 d_f59 d_f60
+ d_f61 d_f62 d_p0 d_p1 d_p2 d_p3 d_s d_hold d_locked d_fault]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ p0 p1 p2 p3 s hold locked fault] d2a
* hold is a logic output the analog top reads; a DC path for the operating point
Rhold hold 0 1G
* the read-back word as one number, so the waveform file stays small
Bebus ebus 0 V = 1*(v(r0) > {vdd/2}) + 2*(v(r1) > {vdd/2}) + 4*(v(r2) > {vdd/2}) + 8*(v(r3) > {vdd/2})
+ + 16*(v(r4) > {vdd/2}) + 32*(v(r5) > {vdd/2}) + 64*(v(r6) > {vdd/2}) + 128*(v(r7) > {vdd/2})
+ + 256*(v(r8) > {vdd/2}) + 512*(v(r9) > {vdd/2}) + 1024*(v(r10) > {vdd/2}) + 2048*(v(r11) > {vdd/2})
+ + 4096*(v(r12) > {vdd/2}) + 8192*(v(r13) > {vdd/2}) + 16384*(v(r14) > {vdd/2}) + 32768*(v(r15) > {vdd/2})
* Bridges: thresholds at 45 and 55 % of vdd; every delay written 1 ps, the least ngspice takes
* without a warning (design review L4).
.model a2d adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model vsrc d_source input_file="loop_regs.vec"
.include loop_cosim.inc

* The open-loop copy: the same DCO and buffer on a supply of their own, at one code held by ideal
* sources, run on the same time steps as the loop. Its edges carry no loop, no dither and no TDC,
* so their jitter is what the integration alone makes (design review L1).
.if (flr == 1)
Vsflr vflr 0 {vdd}
* the copy's DCO supply: an ideal source at the corner's vref, as in the preset codes' deck
Vsflrreg vflrreg 0 {vref}
Xflr_code fc0 fc1 fc2 fc3 fc4 fc5
+ ff0 ff1 ff2 ff3 ff4 ff5 ff6 ff7 ff8 ff9 ff10 ff11 ff12 ff13 ff14 ff15 ff16 ff17 ff18 ff19 ff20 ff21 ff22 ff23 ff24 ff25 ff26 ff27 ff28 ff29 ff30 ff31
+ ff32 ff33 ff34 ff35 ff36 ff37 ff38 ff39 ff40 ff41 ff42 ff43 ff44 ff45 ff46 ff47 ff48 ff49 ff50 ff51 ff52 ff53 ff54 ff55 ff56 ff57 ff58 ff59 ff60 ff61 ff62
+ 0 dco_code coarse={flr_coarse} fine={flr_fine} vh={vdd}
Xflr_dco en fc0 fc1 fc2 fc3 fc4 fc5
+ ff0 ff1 ff2 ff3 ff4 ff5 ff6 ff7 ff8 ff9 ff10 ff11 ff12 ff13 ff14 ff15 ff16 ff17 ff18 ff19 ff20 ff21 ff22 ff23 ff24 ff25 ff26 ff27 ff28 ff29 ff30 ff31
+ ff32 ff33 ff34 ff35 ff36 ff37 ff38 ff39 ff40 ff41 ff42 ff43 ff44 ff45 ff46 ff47 ff48 ff49 ff50 ff51 ff52 ff53 ff54 ff55 ff56 ff57 ff58 ff59 ff60 ff61 ff62
+ fph0 fckd vflrreg vflr 0 dco
Xflr_buf fph0 fclk vflrreg vflr 0 obuf
Cflr_load fclk 0 20f
.endif

* Trap throughout, at most tstep a step (>= 50 steps a DCO cycle and at most 4 ps, plan section 8;
* under 1 ps in the step guard's windows); reltol, abstol, vntol and trtol at their defaults
* (ngspice itself sets trtol to 1 when a deck holds XSPICE devices). KLU: 2 % faster than Sparse
* 1.3 side by side, edges equal to 1e-4 ps; the options tried, with their speed and effect, are in
* docs/loop.md.
.options method=trap klu
.control
save v(clk_out) v(locked) v(fault) v(ref) v(div) v(ckr) v(ebus) v(xtop.vreg) i(vsdco) i(vstdc) i(vsdiv) i(vsret) i(vsbuf) i(vlref)
if flr > 0
  save v(fclk)
end
* The start (bench `loop`, auto = 1; docs/loop.md): the run pauses at the first rise of the
* divided clock after `run` (it is held low until then), reads that edge, sets the reference's
* later edges so that it lands start_s before its reference edge (Vrefb's delay), and resumes: one
* run where a short first run used to give the edge. A pause without a divided edge (at tlim), or a
* step over +-1.5 ns (the reference's waveform would no longer be whole), stops the deck here.
if auto > 0
  stop when time > $&trun when v(div) > $&vmid
  stop when time > $&tlim
end
* Compare mode (tlk > 0): the run pauses at the lock flag's first rise after tlk (the ratio
* step's write has dropped it by then) and ends tafter later; without a rise it runs to tstop.
if tlk > 0
  stop when time > $&tlk when v(locked) > $&vmid
end
tran $&tstep $&tstop 0 $&tstep uic
if tlk > 0
  let tnow = time[length(time) - 1]
  let lnow = v(locked)[length(time) - 1]
  if tnow < tstop - 1p
    if lnow > vmid
      let tend = tnow + tafter
      echo "lockstop: lock flag at $&tnow, the run ends at $&tend"
      delete all
      stop when time > $&tend
      resume
    else
      echo "lockstop: the run ended at $&tnow without the lock flag (an abort?)"
    end
  end
end
if auto > 0
  let tdiv1 = 0
  meas tran tdiv1 when v(div)=$&vmid rise=1 td=$&trun
  let shift = tref1x - tdiv1 - start_s
  let tdb = tdiv1 + start_s - 5p
  let ok = 1
  if tdiv1 <= 0
    let ok = 0
    echo "autostart: no divided edge after run by the pause"
  end
  if abs(shift) > 1.5e-9
    let ok = 0
    echo "autostart: the start step is outside +-1.5 ns"
  end
  if ok > 0
    echo "autostart: divided edge $&tdiv1 reference edge moved $&shift earlier"
    alter @vrefb[pulse] = [ 0 $&vdd $&tdb 10p 10p 1.99n 4n ]
    delete all
    resume
  end
end
let tlast = time[length(time) - 1]
meas tran i_dco avg i(vsdco) from=$&tw0 to=$&tlast
meas tran i_tdc avg i(vstdc) from=$&tw0 to=$&tlast
meas tran i_div avg i(vsdiv) from=$&tw0 to=$&tlast
meas tran i_ret avg i(vsret) from=$&tw0 to=$&tlast
meas tran i_buf avg i(vsbuf) from=$&tw0 to=$&tlast
meas tran i_lref avg i(vlref) from=$&tw0 to=$&tlast
meas tran v_reg avg v(xtop.vreg) from=$&tw0 to=$&tlast
set numdgt=12
wrdata loop.dat v(clk_out) v(locked) v(fault) v(ref) v(div) v(ckr) v(ebus) v(xtop.vreg)
if flr > 0
  wrdata loop_floor.dat v(fclk)
end
echo loop deck done
.endc
.end
