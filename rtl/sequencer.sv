// sequencer: start-up, the per-ratio code table, ratio changes and tracking (plan sections 4, 5;
// design review R4, R6, R11, S3). It drives the loop (filter mode, fine preset, coarse code,
// gains, divider ratio and its realigning hold) from one of: band_search and gain_norm during
// calibration, the running ratio's row and the tracker while running.
//
// States:
//   IDLE     run low. The loop shows row RATIO: coarse, fine preset, gains, divider at RATIO.
//            "Preset start": CTRL.run rising with cal = 0 releases the divider at that ckr edge
//            and closes the loop from FINE (unless manual), exactly as the first cut did.
//   CAL_*    CTRL.run rising with cal = 1: 16 ckr cycles, and at least PWRUP_CYCLES after reset
//            (the regulator settled, P2), then for N = 10..20: band search,
//            then gain_norm (lock, K_fine, band offset, relock, walks, gains); a passing ratio's
//            row is stored (coarse, fine, Kp, Ki, offset and the measured values), a failing
//            one sets band_fail[N]. The divider restarts (realigned hold) at each new N. The
//            calibration locks are internal: the `locked` port stays low (S3).
//   CAL_END  load row RATIO as a ratio change (a RATIO write during calibration waited for
//            this). If RATIO's band failed: err_band, and NORUN (divider held, loop open) until
//            a RATIO write names a good band.
//   RUN      the loop runs at run_n with its row's gains; the tracker hops bands.
//   CHG_CALC a RATIO write while running (RATIO != run_n): `locked` falls at once (the lock
//            detector is held in restart, so loss of lock is disarmed); the drift of the running
//            ratio since its row was stored, d = (I - FINE[N]) + (coarse - COARSE[N]) *
//            OFFSET[N] fine LSB, is carried to N' as d' = d N / N' ("carrying a drift"
//            below; d = 0 when the loop was not locked at the write), and the start
//            code of N' is FINE[N'] + d' at COARSE[N'], moved one band (by OFFSET[N']) if it
//            lands in the outer 15 % (R4), up to fifteen bands. About 40 ckr cycles (and up to
//            two rows of the follower's sweep); the loop keeps running at N.
//   CHG_LOAD one cycle: div_p/div_s change to N', the divider's hold pulses and is released on
//            ckr's falling edge (div_ctrl), the loop opens for this edge at the new codes and
//            closes from the next. Loss of lock stays disarmed until the first lock or 2 us
//            (lock_detect, R6); the monitor discards the windows overlapping the change until
//            the new lock or 2 us (chg_active).
//   RUN, re-search: at the programmed ratio, after calibration (CTRL.cal start), with track_en,
//            no watchdog fault and the loop still unlocked 2 us (ARM_CYCLES) after a change, a
//            re-search or a loss of lock, the ratio is searched again (plan section 5, lock):
//            CAL_WAIT, CAL_BS and CAL_GN for run_n alone with `rs` set (band search, the FLL
//            estimate, lock and the walks: gain_norm's quick mode, about 110 us; `locked` low,
//            STATUS calibrating, watchdogs off; the monitor judges on, as the contract blanks
//            only commanded changes); Kp, Ki and G of the row are
//            stored, its coarse and fine codes are not (RS_END: the row follower below carries
//            the jump from the old codes into every row); then CHG_LOAD at the new codes. A failed search leaves no band failed: the loop returns to the row's codes
//            and the ratio is searched again 2 us later, so a search spoilt by a supply step
//            is repeated rather than fatal. A RATIO write during a re-search waits for its end
//            (as during calibration); the change then starts from the target's row as the
//            search's sweep left it (no drift term: the loop is not locked yet).
//   RS_END   the end of a successful re-search: waits for the follower to be idle, which then
//            starts a sweep with the jump from the row's old codes to the search's lock codes.
// Row follower (plan section 5, tracking), beside RUN: while the loop is locked at RATIO with
// track_en, a drift d = (I - FINE[N]) + (coarse - COARSE[N]) * OFFSET[N] of a quarter LSB or
// more is carried into every stored row: row N takes the live codes (I,
// coarse), each other row N' (not band-failed) FINE[N'] + d' ("carrying a drift"
// below), moved by its own band offset while it lies in the tracker's outer
// 15 % (up to fifteen bands a sweep: at ff a supply step of 0.735 -> 0.665 V moves the
// 2.5 GHz row about nine bands). Not carried: what the loop does in its first
// REBASE_CYCLES locked cycles after a commanded ratio change (row N' only takes its lock
// codes): that is the error of the row's start code, not a drift, and carried it spoilt every
// row that was right (a loss of lock in that window ends it: a supply step is a drift).
// A sweep is ~40 ckr cycles a row on gain_norm's serial multiplier-divider; it runs
// on through a ratio change, which waits (CHG_CALC step 2) until its target row is done (that
// row is done next). So a ratio change after a long drift starts from a row that has already
// hopped with it, and CHG_CALC's own correction covers only the last LSB.
// run falling returns to IDLE from any state (a calibration is abandoned).
module sequencer #(
    parameter int KS         = 11,
    parameter int ARM_CYCLES = 500,       // 2 us of ckr
    // a sweep of less than 2 LSB is a slow (thermal) drift; a larger one a supply step
    parameter int SLOW_MAX   = 512,       // Q8.8
    // a relock's integrator settles over about 1 us after the lock detector's first lock
    parameter int REBASE_CYCLES = 512,
    // ckr cycles from reset before the first band-search race (design review P2): the regulator's
    // vref filter is precharged at power-up (spice/ldo.sp) and vreg must sit within a race step
    // (0.2 mV) before races are timed; 1024 cycles (4.1 us) cover the precharge and the
    // regulator's settling with margin (the model bench prints the margin)
    parameter int PWRUP_CYCLES = 1024,
    // a relock from a row within the saturated proportional step locks 20-60 ckr cycles after
    // its load (84-236 ns over the six corner tables); a change still unlocked PULL_CYCLES after
    // it started from a row further off, and the filter pulls its integrator in faster (pull_in)
    parameter int PULL_CYCLES = 80,
    // a pull-in whose integrator sits at an end of the fine range END_CYCLES cycles moves a band
    parameter int END_CYCLES = 32
) (
    input  logic              clk,        // ckr
    input  logic              rst_n,
    input  logic              run,
    input  logic              manual,
    input  logic              cal,
    input  logic              track_en,
    input  logic [4:0]        ratio,
    // the table (regs): one read port by row index, and the running ratio's live copy
    output logic [3:0]        ti_row,
    input  logic [5:0]        ti_coarse,
    input  logic [13:0]       ti_fine,
    input  logic [15:0]       ti_kp,
    input  logic [15:0]       ti_ki,
    input  logic [15:0]       ti_off,
    output logic              lv_load,    // row ti_row becomes the running ratio's live copy
    input  logic [5:0]        lv_coarse,
    input  logic [13:0]       lv_fine,
    input  logic [15:0]       lv_kp,
    input  logic [15:0]       lv_ki,
    input  logic [15:0]       lv_off,
    input  logic              tbl_bus,    // the bus writes the table now: no row write (regs)
    output logic              st_we,
    output logic              st_full,    // with st_we: whole row (calibration); else Kp, Ki, G
    output logic [3:0]        st_row,
    output logic [5:0]        st_coarse,
    output logic [13:0]       st_fine,
    output logic [15:0]       st_kp,
    output logic [15:0]       st_ki,
    output logic [15:0]       st_off,
    output logic [15:0]       st_kc,
    output logic [15:0]       st_g,
    output logic [15:0]       st_tau,
    output logic [10:0]       band_fail,
    // row follower's writes (coarse and fine code of one row)
    output logic              fw_we,
    output logic [3:0]        fw_row,
    output logic [5:0]        fw_coarse,
    output logic [13:0]       fw_fine,
    input  logic              wd_any,     // a watchdog fault is set (no re-search then)
    input  logic [13:0]       integ,      // Q6.8
    input  logic signed [4:0] e,
    input  logic              fresh,
    input  logic              lock_int,   // lock_detect's lock (before the port's gating)
    input  logic              race_done,
    input  logic [11:0]       race_count,
    output logic              race_restart,
    output logic              closed,
    output logic              walk,
    output logic              walk_up,
    output logic [13:0]       preset,
    output logic              load,
    output logic [13:0]       load_val,
    output logic [5:0]        coarse,
    output logic [15:0]       kp,
    output logic [15:0]       ki,
    output logic [4:0]        div_n,
    output logic              hold_req,   // with the edge where div_n changes (div_ctrl)
    output logic              div_run,
    output logic              lock_restart,
    output logic              arm_en,
    output logic              calibrating,
    output logic              cal_done,
    output logic              chg_active,
    output logic              pull_in,    // a change still unlocked PULL_CYCLES on (pi_filter)
    output logic              mon_arm,
    output logic              lock_ok,    // the port may show lock: running at RATIO, closed
    output logic              settling,   // a tracking hop's settling window runs
    output logic              err_band_set
);
    typedef enum logic [3:0] {S_IDLE, S_CAL_WAIT, S_CAL_BS, S_CAL_GN, S_CAL_NEXT, S_CAL_END,
                              S_NORUN, S_RUN, S_CHG_LOAD, S_RS_END} sst_t;
    sst_t        st;
    logic [4:0]  run_n, tgt_n;
    logic [5:0]  run_coarse, c_new;
    logic [13:0] f_new;
    logic [4:0]  cnt;
    logic [10:0] pu_cnt;                  // ckr cycles since reset, to PWRUP_CYCLES (P2)
    logic        pu_done;
    logic [8:0]  chg_cnt;
    logic        rs;                      // the running ratio is being searched again
    logic [8:0]  unl_cnt;                 // ckr cycles unlocked at the programmed ratio

    logic [3:0]  ri_r, ri_n, ri_t;        // row indices: RATIO, run_n, tgt_n
    assign ri_r = 4'(ratio - 5'd10);
    assign ri_n = 4'(run_n - 5'd10);
    assign ri_t = 4'(tgt_n - 5'd10);

    // ---------------- sub-blocks ----------------
    logic       bs_start, bs_busy, bs_done, bs_fail, bs_rr, abort;
    logic [5:0] bs_coarse, bs_fine, bs_code;
    logic       gn_start, gn_busy, gn_done, gn_fail, gn_closed, gn_walk, gn_walk_up, gn_rr;
    logic [13:0] gn_preset, gn_fine;
    logic [5:0] gn_coarse;
    logic [15:0] gn_kp, gn_ki, gn_off, gn_kc, gn_g, gn_tau;
    logic        fol_req, fol_done;       // the row follower's carry on gain_norm's unit
    logic [15:0] fol_m, fol_den, fol_q;
    logic [11:0] fol_b;

    assign abort = !run;

    band_search #(.KS(KS)) u_band_search (
        .clk(clk), .rst_n(rst_n), .start(bs_start), .abort(abort),
        .race_done(race_done), .race_fast(race_count[11]), .race_restart(bs_rr),
        .coarse(bs_coarse), .fine(bs_fine), .busy(bs_busy), .done(bs_done), .fail(bs_fail),
        .code(bs_code)
    );

    gain_norm #(.KS(KS)) u_gain_norm (
        .clk(clk), .rst_n(rst_n), .start(gn_start), .abort(abort), .code_in(bs_code),
        .n(run_n), .quick(rs),
        .integ(integ), .e(e), .fresh(fresh), .lock_int(lock_int),
        .race_done(race_done), .race_count(race_count),
        .fol_req(fol_req), .fol_m(fol_m), .fol_b(fol_b), .fol_den(fol_den), .fol_done(fol_done),
        .fol_q(fol_q),
        .closed(gn_closed), .walk(gn_walk), .walk_up(gn_walk_up), .preset(gn_preset),
        .coarse(gn_coarse), .race_restart(gn_rr), .busy(gn_busy), .done(gn_done),
        .fail(gn_fail), .r_fine(gn_fine), .r_kp(gn_kp), .r_ki(gn_ki), .r_off(gn_off),
        .r_kc(gn_kc), .r_g(gn_g), .r_tau(gn_tau)
    );

    logic       hop, trk_en, trk_settling, pull;
    logic [13:0] pull_i;
    logic [5:0] hop_coarse;
    logic [13:0] hop_i;
    assign trk_en = (st == S_RUN) && track_en && !manual && lock_int && (run_n == ratio);

    tracker u_tracker (
        .clk(clk), .rst_n(rst_n), .en(trk_en), .clr((st == S_CHG_LOAD) || (st == S_IDLE)),
        .integ(integ), .coarse(run_coarse),
        .offset(lv_off), .kp(lv_kp), .e(e), .fresh(fresh), .hop(hop),
        .hop_coarse(hop_coarse), .hop_i(hop_i), .settling(trk_settling), .pull(pull),
        .pull_i(pull_i)
    );

    // ---------------- a pull-in past the fine range's end ----------------
    // A row more than a band off its lock code (after the 100 C ramp at ff with doubled wires,
    // row 12 ended 36 LSB off, its offset 23.7 LSB) cannot be pulled in at its band: the faster
    // pull (pull_in) runs the integrator into an end of the fine range and it stays there until
    // the re-search, which takes about 110 us. While a change pulls in with tracking on, an
    // integrator at 63 (0) for END_CYCLES cycles moves the coarse code one band slower (faster)
    // and the integrator by the row's offset, as a tracker hop does (the code and the band move
    // at the same edge); the pull-in goes on from there. The follower's rebase window then
    // takes the row's lock codes at the new band.
    // The integrator's new value is the tracker's hop_i (one adder and clamp for a hop, a
    // hop's pull and this move): a pull-in has not locked since its change, so the tracker has
    // been off since the change cleared its learned correction, and its offset in use is the
    // row's offset (kept at 1 LSB or more, registered a cycle ahead); its direction (I above
    // the upper threshold) is end_hi's. The move is the same as the row's offset's for every
    // offset of 1 to 63 LSB (measured offsets are 20-55 LSB).
    logic [5:0]  end_cnt;
    logic        end_hi, end_lo, end_hop;
    assign end_hi  = (integ >= 14'd16128);
    assign end_lo  = (integ == 14'd0);
    assign end_hop = (st == S_RUN) && pull_in && track_en && !manual && (ratio == run_n) &&
                     (unl_cnt != 9'(ARM_CYCLES)) && (end_cnt == 6'(END_CYCLES - 1)) &&
                     !lv_off[15] && (lv_off != 16'd0) &&
                     ((end_hi && run_coarse != 6'd63) || (end_lo && run_coarse != 6'd0));
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                              end_cnt <= '0;
        else if (!pull_in || !(end_hi || end_lo) || end_hop)     end_cnt <= '0;
        else if (end_cnt != 6'(END_CYCLES - 1))                  end_cnt <= end_cnt + 6'd1;
    end

    // ---------------- carrying a drift from ratio N to ratio N' ----------------
    // A fast drift (a supply step; a sweep of 2 LSB or more, SLOW_MAX): the DCO's period is
    // linear in its load, the fine cells add the same period at every band, and the step scales
    // the frequency of every code alike, so ratio N' needs 1/N' where N needs 1/N of the same
    // period change:
    //     d' = d * N / N'    (fine LSB; d in fine LSB of N, hops counted by OFFSET[N]).
    // On the corner tables (model, tt/ss/ff) the supply moves follow it: row 10 moves 1.96-2.11
    // times row 20. A slow drift (a temperature ramp: sweeps under 2 LSB, and the sweep after a
    // tracker hop, whose miss is the offset's change with temperature) does not: the slower
    // codes move more, and with the offsets shrinking hot row 10 moves 2.4-3.0 times row 20 in
    // OFFSET-counted LSB; rows 10-12 started 16-40 LSB off after the 100 C ramp and timed out.
    // Fitted over the three corners' ramps, a slow drift is carried as
    //     d' = d * X[N] / X[N'],   X[n] = n^1.40 (xw below),
    // which leaves the rows within about 10 LSB after the ramp (model, ff worst).
    // Rejected: d * Kc[N] / Kc[N'] (K_fine at each row's calibration code) carried the fine
    // bank's slope change (+-15 % in the loop bench, +-7 % in the model's tt case) along: rows
    // 8-13 LSB off after a 10 % drift in the loop bench; and d (N / N') (OFFSET[N'] / OFFSET[N])
    // took the coarse step's growth with the code (offsets 30.8 to 32.8 LSB on the model's tt
    // case) for a change of the fine step: a 20 -> 10 change after a 16 % supply step missed by
    // about 9 LSB.

    // ---------------- drift of the running ratio since its row was written ----------------
    // Widths from the ranges: |coarse - COARSE[N]| <= 63 and |OFFSET| <= 2^15, so |dc OFFSET|
    // <= 63 * 2^15 and, with |I - FINE[N]| < 2^14, |d| < 2^21: 22 bits signed hold it exactly
    // (24 before). The size cast evaluates the 7 x 16 product at 22 bits (the operands take the
    // cast's width: Verilator and Yosys's slang front end agree, 63 * 32,767 checked). The
    // product stays combinational: d is compared with one LSB every cycle (a sweep's start),
    // and at a re-search's end (RS_END) coarse jumps at the edge before its first cycle, so a
    // serial product on the shared unit would be stale there.
    logic signed [21:0] d_now;
    logic [15:0]        d_mag;
    logic signed [6:0]  dc;
    logic [5:0]         c_src;            // the running ratio's codes now: live, or at the end
    logic [13:0]        f_src;            // of a re-search its lock codes
    always_comb begin
        c_src  = (st == S_RS_END) ? c_new : run_coarse;
        f_src  = (st == S_RS_END) ? f_new : integ;
        dc     = $signed({1'b0, c_src}) - $signed({1'b0, lv_coarse});
        d_now  = 22'($signed({1'b0, f_src})) - 22'($signed({1'b0, lv_fine})) +
                 22'(dc * $signed(lv_off));
        if (manual) d_now = '0;
        d_mag = (d_now < 0) ? ((-d_now > 22'sd65535) ? 16'hFFFF : 16'(-d_now))
                            : ((d_now > 22'sd65535) ? 16'hFFFF : 16'(d_now));
    end


    // ---------------- row follower (plan section 5, tracking) ----------------
    typedef enum logic [2:0] {F_IDLE, F_ROW, F_OP, F_DIV, F_HOP} fst_t;
    fst_t               fst;
    logic [10:0]        fpend;            // rows still to take this sweep's drift
    logic [3:0]         fj, fj_nxt;       // row being corrected, and the next one
    logic [15:0]        f_mag;            // |d| of the ratio that drifted
    logic [4:0]         f_n;              // the ratio that drifted
    logic [4:0]         nj_f;             // N' of row fj
    logic               f_neg;
    // a row's corrected code, Q6.8: FINE[N'] (< 2^14) +- d' (< 2^16), then band moves of at most
    // OFFSET (< 2^15) toward the range: within -2^16 .. 2^17, 18 bits signed
    logic signed [17:0] ffw, ff_tmp, off_f;
    logic [13:0]        ff_calc;
    logic [5:0]         fc, fc_tmp;
    logic [3:0]         fnh;
    logic               fmoved, fol_go;
    logic               f_slow;           // this sweep carries a slow (thermal) drift
    logic               hop_sw;           // a tracker hop since the last sweep
    logic               rebase;           // settling after a commanded change: row only
    logic [9:0]         rb_cnt;           // locked cycles since the change
    // Thermal drift weights X[n] = n^1.40 (x 48): a slow drift d at N is carried as
    // d' = d X[N] / X[N'] (see "carrying a drift").
    logic [11:0]        xw_n, xw_j;
    function automatic logic [11:0] xw(input logic [4:0] n);
        case (n)
            5'd10: xw = 12'd1206;  5'd11: xw = 12'd1378;  5'd12: xw = 12'd1556;
            5'd13: xw = 12'd1741;  5'd14: xw = 12'd1931;  5'd15: xw = 12'd2127;
            5'd16: xw = 12'd2328;  5'd17: xw = 12'd2534;  5'd18: xw = 12'd2746;
            5'd19: xw = 12'd2961;  default: xw = 12'd3182;
        endcase
    endfunction
    assign xw_n = xw(f_n);
    assign xw_j = xw(nj_f);
    // d' = d N / N' (or d X[N] / X[N']), rounded (a truncated quotient would bias every sweep
    // toward zero by up to 1/256 LSB): q = (|d| b + floor(den / 2)) / den on gain_norm's serial
    // multiplier-divider (plan section 6: one unit for every product and quotient off the
    // loop's path), asked for in F_OP while gain_norm is idle; the quotient holds there until
    // the unit's next operation (F_DIV reads it when the table's port is free)
    assign fol_req = (fst == F_OP);
    assign fol_m   = f_mag;
    assign fol_b   = f_slow ? xw_n : 12'(f_n);
    assign fol_den = f_slow ? 16'(xw_j) : 16'(nj_f);

    // The table's one read port (regs): the target row of a ratio change while its start code
    // is formed and loaded, the programmed ratio's row while stopped (and at calibration's end),
    // else the follower's row. The follower waits (fgrant low) while the port is elsewhere or the
    // bus writes the table. The port's row does not wait for the bus (fport): tbl_bus comes from
    // the bus address, late in the cycle, and through the row index it reached the start code's
    // adder and the fine code's flops (the flow's synthesis, 2026-12-21, development session).
    logic chg_port, fport, fgrant;
    // A ratio change is written (RATIO != run_n): row RATIO is read now and loaded at the next
    // edge, unless the follower's sweep in progress still has to carry a large drift (2 LSB or
    // more at N: a re-search's jump, a supply step) into it: then the follower does that row
    // next (about 40 cycles) and the change follows. A slow drift's sweep (under 2 LSB at N)
    // is not waited for: row N' starts at most that drift's share off.
    logic chg_wait, chg_now;
    assign chg_wait = (fst != F_IDLE) && fpend[ri_r] && (f_mag >= 16'(SLOW_MAX));
    assign chg_now  = (st == S_RUN) && (ratio != run_n) && !chg_wait;
    assign chg_port = chg_now || (st == S_CHG_LOAD);
    assign fport    = !chg_port && !(st == S_IDLE || st == S_NORUN || st == S_CAL_END);
    assign fgrant   = fport && !tbl_bus;
    assign ti_row   = (st == S_CHG_LOAD) ? ri_t : (fport ? fj : ri_r);
    // the running ratio changes in IDLE (to RATIO, at run) and at a change's load (to tgt_n)
    assign lv_load  = (st == S_IDLE) || (st == S_CHG_LOAD);


    // a sweep begins on one LSB of drift, locked at RATIO, outside a change
    assign fol_go = (fst == F_IDLE) && (d_mag >= 16'd64) && !tbl_bus &&
                    (((st == S_RUN) && lock_int && !manual && track_en && (run_n == ratio) &&
                      !chg_active && !trk_settling) || (st == S_RS_END));

    // next row: a ratio change's target first, else the lowest pending row
    always_comb begin
        fj_nxt = 4'd0;
        for (int i = 10; i >= 0; i--) if (fpend[i]) fj_nxt = 4'(i);
        if ((st == S_RUN) && (ratio != run_n) && fpend[ri_r]) fj_nxt = ri_r;
        nj_f = 5'(fj) + 5'd10;
    end

    // one band move of row fj's corrected code out of the outer 15 % (as CHG_CALC step 3)
    always_comb begin
        off_f  = 18'($signed(ti_off));
        ff_tmp = ffw;
        fc_tmp = fc;
        fmoved = 1'b0;
        if (off_f > 0 && fnh != 4'd15) begin
            if (ff_tmp > 18'sd13708 && fc_tmp != 6'd63) begin
                fc_tmp = fc_tmp + 6'd1; ff_tmp = ff_tmp - off_f; fmoved = 1'b1;
            end else if (ff_tmp < 18'sd2419 && fc_tmp != 6'd0) begin
                fc_tmp = fc_tmp - 6'd1; ff_tmp = ff_tmp + off_f; fmoved = 1'b1;
            end
        end
        ff_calc = (ff_tmp < 0) ? 14'd0 : ((ff_tmp > 18'sd16383) ? 14'd16383 : ff_tmp[13:0]);
    end

    // the row writes: the running row at a sweep's start (live codes), a corrected row at its end
    always_comb begin
        fw_we = 1'b0; fw_row = fj; fw_coarse = fc; fw_fine = ff_calc;
        if (fol_go) begin
            fw_we = 1'b1; fw_row = ri_n; fw_coarse = c_src; fw_fine = f_src;
        end else if (fst == F_HOP && !fmoved && fgrant) begin
            fw_we = 1'b1;
        end
    end

    // The follower's registers, each group behind a clock gate opened by its writes: the
    // sweep's drift (at its start), the row in hand and its product (while one is formed), the
    // corrected code (at the quotient and at each band move). Between sweeps all are shut.
    logic f_clr, f_start, fr_we, fh_we, gclk_fs, gclk_fr, gclk_fh;
    assign f_clr   = run && (st == S_IDLE) && cal;        // a calibration rewrites every row
    assign f_start = !f_clr && (fst == F_IDLE) && fol_go && !rebase;
    assign fr_we   = !f_clr && (fst == F_ROW) && (fpend != '0);
    assign fh_we   = !f_clr && fgrant && (fst == F_DIV || fst == F_HOP);
    cg_icg u_gfs (.clk(clk), .en(f_start), .se(!rst_n), .gclk(gclk_fs));   // SE: open in reset, f_n's 20
    cg_icg u_gfr (.clk(clk), .en(fr_we),   .se(!rst_n), .gclk(gclk_fr));
    cg_icg u_gfh (.clk(clk), .en(fh_we),   .se(!rst_n), .gclk(gclk_fh));

    always_ff @(posedge gclk_fs or negedge rst_n) begin
        if (!rst_n) begin
            f_mag <= '0; f_n <= 5'd20; f_neg <= 1'b0; f_slow <= 1'b0;
        end else begin
            f_mag <= d_mag; f_neg <= (d_now < 0);
            f_n <= run_n;
            f_slow <= ((d_mag < 16'(SLOW_MAX)) || hop_sw) && (st == S_RUN);
        end
    end
    always_ff @(posedge gclk_fr or negedge rst_n) begin
        if (!rst_n) fj <= '0;
        else        fj <= fj_nxt;
    end
    always_ff @(posedge gclk_fh or negedge rst_n) begin
        if (!rst_n) begin
            ffw <= '0; fc <= '0; fnh <= '0;
        end else if (fst == F_DIV) begin
            ffw <= 18'($signed({1'b0, ti_fine})) +
                   (f_neg ? -18'($signed({1'b0, fol_q})) : 18'($signed({1'b0, fol_q})));
            fc <= ti_coarse; fnh <= '0;
        end else begin                                      // F_HOP
            ffw <= ff_tmp; fc <= fc_tmp; fnh <= fnh + 4'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fst <= F_IDLE; fpend <= '0; hop_sw <= 1'b0;
        end else begin
            if (hop && st == S_RUN) hop_sw <= 1'b1;
            if (f_clr) begin
                fst <= F_IDLE; fpend <= '0;
            end else begin
                case (fst)
                    F_IDLE: if (fol_go && !rebase) begin
                        hop_sw <= 1'b0;
                        fpend <= 11'h7FF & ~band_fail & ~(11'd1 << ri_n);
                        fst <= F_ROW;
                    end
                    F_ROW: if (fpend == '0) fst <= F_IDLE;
                           else             fst <= F_OP;
                    F_OP:  if (fol_done) fst <= F_DIV;
                    F_DIV: if (fgrant) fst <= F_HOP;
                    default: if (fgrant && !fmoved) begin         // F_HOP: written now (fw_we)
                        fpend[fj] <= 1'b0;
                        fst <= F_ROW;
                    end
                endcase
            end
        end
    end

    /* verilator lint_off UNUSEDSIGNAL */
    logic busy_unused;                    // the sub-blocks' busy flags: the states say it
    assign busy_unused = bs_busy | gn_busy | (|pull_i);   // pull_i = hop_i (tracker)
    /* verilator lint_on UNUSEDSIGNAL */

    // ---------------- loop drive ----------------
    always_comb begin
        closed = 1'b0; walk = 1'b0; walk_up = 1'b0; load = 1'b0;
        load_val = hop_i;
        preset = {6'(KS), 8'd0}; coarse = 6'd32;
        // the conservative gains of calibration locks: Kp 1/8, Ki 1/128, so that G * 4Kp * 8
        // stays below the TDC's span of 8 for G up to 1.6 (a saturated step does not overshoot)
        kp = 16'h0200; ki = 16'h0200;
        div_n = run_n; div_run = run; race_restart = 1'b0;
        case (st)
            S_IDLE: begin
                closed = run && !manual && !cal;
                preset = ti_fine; coarse = ti_coarse;
                kp = ti_kp; ki = ti_ki; div_n = ratio;
            end
            S_CAL_BS: begin
                preset = {bs_fine, 8'd0}; coarse = bs_coarse; race_restart = bs_rr;
            end
            S_CAL_GN: begin
                closed = gn_closed; walk = gn_walk; walk_up = gn_walk_up;
                preset = gn_preset; coarse = gn_coarse; race_restart = gn_rr;
            end
            S_NORUN: begin
                div_run = 1'b0;
                preset = ti_fine; coarse = ti_coarse;
            end
            S_RUN: begin
                closed = !manual;
                preset = lv_fine;
                coarse = manual ? lv_coarse : run_coarse;
                kp = lv_kp; ki = lv_ki;
                // a hop, the tracker's pull-back, or a pull-in's band move
                load = (hop || pull || end_hop) && (st == S_RUN);
            end
            S_CHG_LOAD: begin
                preset = f_new; coarse = c_new; kp = ti_kp; ki = ti_ki;
            end
            default: ;
        endcase
    end

    assign settling     = trk_settling;
    assign pull_in      = chg_active && (chg_cnt >= 9'(PULL_CYCLES)) && !lock_int;
    assign lock_restart = (st == S_CHG_LOAD) ||
                          ((st == S_RUN) && (ratio != run_n));
    assign arm_en       = (st == S_RUN);
    assign calibrating  = (st == S_CAL_WAIT) || (st == S_CAL_BS) || (st == S_CAL_GN) ||
                          (st == S_RS_END) ||
                          (st == S_CAL_NEXT) || (st == S_CAL_END);
    assign lock_ok      = (st == S_RUN) && (run_n == ratio) && !manual;
    assign pu_done      = (pu_cnt == 11'(PWRUP_CYCLES));
    // the power-up count runs once, from reset to PWRUP_CYCLES, and then holds: behind a gate
    logic gclk_pu;
    cg_icg u_gpu (.clk(clk), .en(!pu_done), .se(!rst_n), .gclk(gclk_pu));
    always_ff @(posedge gclk_pu or negedge rst_n) begin
        if (!rst_n) pu_cnt <= '0;
        else        pu_cnt <= pu_cnt + 11'd1;
    end
    assign bs_start     = (st == S_CAL_WAIT) && (cnt == 5'd15) && pu_done;
    // the divider's ratio changes at the next edge: hold it (and release it realigned)
    assign hold_req     = run && ((st == S_CHG_LOAD) || (st == S_IDLE && cal) ||
                                  (st == S_CAL_NEXT && run_n != 5'd20));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; run_n <= 5'd20; run_coarse <= 6'd32;
            cnt <= '0; chg_cnt <= '0;
            rs <= 1'b0; unl_cnt <= '0; st_full <= 1'b1;
            rebase <= 1'b0; rb_cnt <= '0;
            band_fail <= '0; cal_done <= 1'b0; chg_active <= 1'b0; mon_arm <= 1'b0;
            gn_start <= 1'b0; st_we <= 1'b0; err_band_set <= 1'b0;
        end else begin
            gn_start <= 1'b0; err_band_set <= 1'b0;
            st_we <= st_we && tbl_bus;            // a store waits while the bus writes the table

            // unlocked at the programmed ratio (after calibration, tracking on, no watchdog fault)
            if (st == S_RUN && run_n == ratio && !manual && !lock_int && !wd_any && track_en &&
                cal_done) begin
                if (unl_cnt != 9'(ARM_CYCLES)) unl_cnt <= unl_cnt + 9'd1;
            end else begin
                unl_cnt <= '0;
            end

            // the first REBASE_CYCLES locked cycles after a commanded change: the follower
            // takes that row's lock codes (fol_go) but carries nothing into the other rows
            // (a loss of lock in that window, a supply step, ends it: what follows is drift)
            if (rebase && st == S_RUN && lock_int && !chg_active) begin
                if (rb_cnt == 10'(REBASE_CYCLES)) begin
                    if (fst == F_IDLE) rebase <= 1'b0;
                end else begin
                    rb_cnt <= rb_cnt + 10'd1;
                end
            end else if (rebase && st == S_RUN && !lock_int && rb_cnt != '0 && fst == F_IDLE) begin
                rebase <= 1'b0;
            end

            // a commanded change: blanking ends at the new lock or after 2 us
            if (chg_active) begin
                chg_cnt <= chg_cnt + 9'd1;
                if ((st == S_RUN && lock_int) || chg_cnt == 9'(ARM_CYCLES)) chg_active <= 1'b0;
            end

            if (!run) begin
                st <= S_IDLE; mon_arm <= 1'b0; chg_active <= 1'b0; rs <= 1'b0;
                rebase <= 1'b0;
            end else begin
                case (st)
                    S_IDLE: begin
                        if (cal) begin
                            st <= S_CAL_WAIT; run_n <= 5'd10; cnt <= '0; rs <= 1'b0;
                            band_fail <= '0; cal_done <= 1'b0;
                        end else begin
                            st <= S_RUN; run_n <= ratio; run_coarse <= ti_coarse;
                            mon_arm <= 1'b0;
                        end
                    end
                    S_CAL_WAIT: begin
                        if (cnt != 5'd15) cnt <= cnt + 5'd1;
                        if (cnt == 5'd15 && pu_done) st <= S_CAL_BS;
                    end
                    S_CAL_BS: if (bs_done) begin
                        if (bs_fail && rs) begin
                            // a re-search that failed: back to the row's codes; searched
                            // again 2 us later if still unlocked
                            rs <= 1'b0; st <= S_CHG_LOAD;     // tgt_n, f_new, c_new: row_we
                        end else if (bs_fail) begin
                            band_fail[ri_n] <= 1'b1; st <= S_CAL_NEXT;
                        end else begin
                            gn_start <= 1'b1; st <= S_CAL_GN;
                        end
                    end
                    S_CAL_GN: if (gn_done) begin
                        if (rs) begin
                            // the new codes drive the loop; the row takes the new Kp, Ki, G,
                            // and in RS_END the jump from its old codes is carried into every
                            // row (the follower, from the lock codes of the search)
                            rs <= 1'b0;                       // tgt_n, f_new, c_new: row_we
                            if (gn_fail) begin
                                st <= S_CHG_LOAD;
                            end else begin
                                st_we <= 1'b1; st_full <= 1'b0;
                                st <= S_RS_END;
                            end
                        end else begin
                            if (gn_fail) band_fail[ri_n] <= 1'b1;
                            else begin st_we <= 1'b1; st_full <= 1'b1; end
                            st <= S_CAL_NEXT;
                        end
                    end
                    S_CAL_NEXT: if (!(st_we && tbl_bus)) begin   // the row is stored
                        cnt <= '0;
                        if (run_n == 5'd20) begin
                            st <= S_CAL_END;
                        end else begin
                            run_n <= run_n + 5'd1; st <= S_CAL_WAIT;
                        end
                    end
                    S_CAL_END: begin
                        cal_done <= 1'b1;
                        if (band_fail[ri_r]) begin
                            err_band_set <= 1'b1; st <= S_NORUN;
                        end else begin
                            chg_active <= 1'b1;               // tgt_n, f_new, c_new: row_we chg_cnt <= '0; mon_arm <= 1'b1;
                            st <= S_CHG_LOAD;
                        end
                    end
                    S_NORUN: if (!band_fail[ri_r]) begin
                        chg_active <= 1'b1;                   // tgt_n, f_new, c_new: row_we chg_cnt <= '0; mon_arm <= 1'b1;
                        st <= S_CHG_LOAD;
                    end
                    S_RUN: begin
                        if (!mon_arm && lock_int && !manual) mon_arm <= 1'b1;
                        if (chg_now) begin
                            // a ratio change (P1): row N' as the row follower keeps it, read
                            // through the table's port now, loaded at the next edge
                            chg_active <= 1'b1; chg_cnt <= '0; // tgt_n, f_new, c_new: row_we
                            rebase <= 1'b1; rb_cnt <= '0;
                            st <= S_CHG_LOAD;
                        end else if (unl_cnt == 9'(ARM_CYCLES)) begin
                            // still unlocked 2 us on: search this ratio again
                            rs <= 1'b1; cnt <= '0; st <= S_CAL_WAIT;
                        end else if (hop) begin
                            run_coarse <= hop_coarse;
                        end else if (end_hop) begin
                            run_coarse <= end_hi ? run_coarse + 6'd1 : run_coarse - 6'd1;
                        end
                    end
                    S_CHG_LOAD: begin
                        run_n <= tgt_n; run_coarse <= c_new; st <= S_RUN;
                    end
                    S_RS_END: if (fst == F_IDLE) begin  // the sweep starts now (fol_go)
                        st <= S_CHG_LOAD;
                    end
                    default: st <= S_IDLE;
                endcase
            end
        end
    end

    // ---------------- the next row's codes (row state) ----------------
    // tgt_n, f_new and c_new are written at the edges that choose the next row to load (a
    // re-search's end, calibration's end, a good band after NORUN, a ratio change) and hold
    // otherwise: behind a clock gate, with no hold multiplexer.
    logic row_rs, row_tgt, row_we, gclk_row;
    assign row_rs  = ((st == S_CAL_BS) && bs_done && bs_fail && rs) ||
                     ((st == S_CAL_GN) && gn_done && rs);
    assign row_tgt = ((st == S_CAL_END || st == S_NORUN) && !band_fail[ri_r]) ||
                     ((st == S_RUN) && chg_now);
    assign row_we  = run && (row_rs || row_tgt);
    // SE (the reset) opens every gate during reset, so tgt_n's 20 and c_new's 32 load in a
    // simulation whose reset has no falling edge (the loop model, d_cosim)
    cg_icg u_grow (.clk(clk), .en(row_we), .se(!rst_n), .gclk(gclk_row));
    always_ff @(posedge gclk_row or negedge rst_n) begin
        if (!rst_n) begin
            tgt_n <= 5'd20; c_new <= 6'd32; f_new <= '0;
        end else if (row_rs) begin               // the running ratio: the search's codes, or
            tgt_n <= run_n;                      // back to its row's after a failed search
            if (st == S_CAL_GN && !gn_fail) begin
                f_new <= gn_fine; c_new <= bs_code;
            end else begin
                f_new <= lv_fine; c_new <= lv_coarse;
            end
        end else begin                           // RATIO's row through the table's port
            tgt_n <= ratio; f_new <= ti_fine; c_new <= ti_coarse;
        end
    end

    // row store at the end of a ratio's calibration
    assign st_row    = ri_n;
    assign st_coarse = bs_code;
    assign st_fine   = gn_fine;
    assign st_kp     = gn_kp;
    assign st_ki     = gn_ki;
    assign st_off    = gn_off;
    assign st_kc     = gn_kc;
    assign st_g      = gn_g;
    assign st_tau    = gn_tau;
endmodule
