// sequencer: start-up, the per-ratio code table, ratio changes and tracking (plan sections 4, 5;
// design review R4, R6, R11, S3). It drives the loop (filter mode, fine preset, coarse code,
// gains, divider ratio and its realigning hold) from one of: band_search and gain_norm during
// calibration, the running ratio's row and the tracker while running.
//
// States:
//   IDLE     run low. The loop shows row RATIO: coarse, fine preset, gains, divider at RATIO.
//            "Preset start": CTRL.run rising with cal = 0 releases the divider at that ckr edge
//            and closes the loop from FINE (unless manual), exactly as the first cut did.
//   CAL_*    CTRL.run rising with cal = 1: 16 ckr cycles, then for N = 10..20: band search,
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
//            OFFSET[N] fine LSB, is carried to N' as d' = d * Kc[N] / Kc[N'] (a fine LSB is
//            Kc / 2^18 of the frequency; d' = d where either Kc is unmeasured), and the start
//            code of N' is FINE[N'] + d' at COARSE[N'], moved one band (by OFFSET[N']) if it
//            lands in the outer 15 % (R4), up to three bands. About 40 ckr cycles; the loop keeps running at N.
//   CHG_LOAD one cycle: div_p/div_s change to N', the divider's hold pulses and is released on
//            ckr's falling edge (div_ctrl), the loop opens for this edge at the new codes and
//            closes from the next. Loss of lock stays disarmed until the first lock or 2 us
//            (lock_detect, R6); the monitor discards the windows overlapping the change until
//            the new lock or 2 us (chg_active).
// run falling returns to IDLE from any state (a calibration is abandoned).
module sequencer #(
    parameter int KS         = 14,
    parameter int ARM_CYCLES = 500        // 2 us of ckr
) (
    input  logic              clk,        // ckr
    input  logic              rst_n,
    input  logic              run,
    input  logic              manual,
    input  logic              cal,
    input  logic              track_en,
    input  logic [4:0]        ratio,
    input  logic [5:0]        t_coarse [11],
    input  logic [13:0]       t_fine   [11],
    input  logic [15:0]       t_kp     [11],
    input  logic [15:0]       t_ki     [11],
    input  logic [15:0]       t_off    [11],
    input  logic [15:0]       t_kc     [11],
    output logic              st_we,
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
    output logic              mon_arm,
    output logic              lock_ok,    // the port may show lock: running at RATIO, closed
    output logic              err_band_set
);
    typedef enum logic [3:0] {S_IDLE, S_CAL_WAIT, S_CAL_BS, S_CAL_GN, S_CAL_NEXT, S_CAL_END,
                              S_NORUN, S_RUN, S_CHG_CALC, S_CHG_LOAD} sst_t;
    sst_t        st;
    logic [4:0]  run_n, tgt_n;
    logic [5:0]  run_coarse, c_new;
    logic [13:0] f_new;
    logic [4:0]  cnt;
    logic [8:0]  chg_cnt;
    logic [1:0]  k;                       // CHG_CALC step
    logic [1:0]  nhop;                    // band moves of the start code
    logic signed [23:0] fw;               // start code of N' being formed, Q8.8
    logic signed [23:0] dreg;
    logic        dneg;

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

    assign abort = !run;

    band_search #(.KS(KS)) u_band_search (
        .clk(clk), .rst_n(rst_n), .start(bs_start), .abort(abort),
        .race_done(race_done), .race_fast(race_count[11]), .race_restart(bs_rr),
        .coarse(bs_coarse), .fine(bs_fine), .busy(bs_busy), .done(bs_done), .fail(bs_fail),
        .code(bs_code)
    );

    gain_norm #(.KS(KS)) u_gain_norm (
        .clk(clk), .rst_n(rst_n), .start(gn_start), .abort(abort), .code_in(bs_code),
        .integ(integ), .e(e), .fresh(fresh), .lock_int(lock_int),
        .race_done(race_done), .race_count(race_count),
        .closed(gn_closed), .walk(gn_walk), .walk_up(gn_walk_up), .preset(gn_preset),
        .coarse(gn_coarse), .race_restart(gn_rr), .busy(gn_busy), .done(gn_done),
        .fail(gn_fail), .r_fine(gn_fine), .r_kp(gn_kp), .r_ki(gn_ki), .r_off(gn_off),
        .r_kc(gn_kc), .r_g(gn_g), .r_tau(gn_tau)
    );

    logic       hop, trk_en;
    logic [5:0] hop_coarse;
    logic [13:0] hop_i;
    assign trk_en = (st == S_RUN) && track_en && !manual && lock_int && (run_n == ratio);

    tracker u_tracker (
        .clk(clk), .rst_n(rst_n), .en(trk_en), .integ(integ), .coarse(run_coarse),
        .offset(t_off[ri_n]), .hop(hop), .hop_coarse(hop_coarse), .hop_i(hop_i)
    );

    logic        dv_start, dv_busy, dv_done;
    logic [31:0] dv_num, dv_quo;
    logic [15:0] dv_den;
    udiv u_div (.clk(clk), .rst_n(rst_n), .start(dv_start), .num(dv_num), .den(dv_den),
                .busy(dv_busy), .done(dv_done), .quo(dv_quo));

    // ---------------- drift of the running ratio (CHG_CALC step 0) ----------------
    logic signed [23:0] d_now, d_scaled, f_calc;
    logic [15:0]        d_mag;
    logic signed [6:0]  dc;
    logic signed [22:0] dprod;
    always_comb begin
        dc    = $signed({1'b0, run_coarse}) - $signed({1'b0, t_coarse[ri_n]});
        dprod = dc * $signed(t_off[ri_n]);            // 7 x 16 bits, signed
        d_now = 24'($signed({1'b0, integ})) - 24'($signed({1'b0, t_fine[ri_n]})) + 24'(dprod);
        if (manual) d_now = '0;
        d_mag = (d_now < 0) ? ((-d_now > 24'sd65535) ? 16'hFFFF : 16'(-d_now))
                            : ((d_now > 24'sd65535) ? 16'hFFFF : 16'(d_now));
        d_scaled = (dv_quo > 32'hFFFF) ? 24'sd65535 : 24'($signed({1'b0, dv_quo[15:0]}));
        if (dneg) d_scaled = -d_scaled;
    end

    // start code of N' from the corrected fine code (CHG_CALC step 3, up to three band moves)
    logic signed [23:0] f_tmp, off_t;
    logic [5:0]         c_tmp;
    logic               moved;
    always_comb begin
        off_t = 24'($signed(t_off[ri_t]));
        f_tmp = fw;
        c_tmp = c_new;
        moved = 1'b0;
        if (off_t > 0 && nhop != 2'd3) begin
            if (f_tmp > 24'sd13708 && c_tmp != 6'd63) begin
                c_tmp = c_tmp + 6'd1; f_tmp = f_tmp - off_t; moved = 1'b1;
            end else if (f_tmp < 24'sd2419 && c_tmp != 6'd0) begin
                c_tmp = c_tmp - 6'd1; f_tmp = f_tmp + off_t; moved = 1'b1;
            end
        end
        f_calc = (f_tmp < 0) ? 24'sd0 : ((f_tmp > 24'sd16383) ? 24'sd16383 : f_tmp);
    end

    /* verilator lint_off UNUSEDSIGNAL */
    logic busy_unused;                    // the sub-blocks' busy flags: the states say it
    assign busy_unused = bs_busy | gn_busy | dv_busy | (|f_calc[23:14]);
    /* verilator lint_on UNUSEDSIGNAL */

    // ---------------- loop drive ----------------
    always_comb begin
        closed = 1'b0; walk = 1'b0; walk_up = 1'b0; load = 1'b0; load_val = hop_i;
        preset = {6'(KS), 8'd0}; coarse = 6'd32;
        // the conservative gains of calibration locks: Kp 1/8, Ki 1/128, so that G * 4Kp * 8
        // stays below the TDC's span of 8 for G up to 1.6 (a saturated step does not overshoot)
        kp = 16'h0200; ki = 16'h0200;
        div_n = run_n; div_run = run; race_restart = 1'b0;
        case (st)
            S_IDLE: begin
                closed = run && !manual && !cal;
                preset = t_fine[ri_r]; coarse = t_coarse[ri_r];
                kp = t_kp[ri_r]; ki = t_ki[ri_r]; div_n = ratio;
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
                preset = t_fine[ri_r]; coarse = t_coarse[ri_r];
            end
            S_RUN, S_CHG_CALC: begin
                closed = !manual;
                preset = t_fine[ri_n];
                coarse = manual ? t_coarse[ri_n] : run_coarse;
                kp = t_kp[ri_n]; ki = t_ki[ri_n];
                load = hop && (st == S_RUN);
            end
            S_CHG_LOAD: begin
                preset = f_new; coarse = c_new; kp = t_kp[ri_t]; ki = t_ki[ri_t];
            end
            default: ;
        endcase
    end

    assign lock_restart = (st == S_CHG_CALC) || (st == S_CHG_LOAD) ||
                          ((st == S_RUN) && (ratio != run_n));
    assign arm_en       = (st == S_RUN);
    assign calibrating  = (st == S_CAL_WAIT) || (st == S_CAL_BS) || (st == S_CAL_GN) ||
                          (st == S_CAL_NEXT) || (st == S_CAL_END);
    assign lock_ok      = (st == S_RUN) && (run_n == ratio) && !manual;
    assign bs_start     = (st == S_CAL_WAIT) && (cnt == 5'd15);
    // the divider's ratio changes at the next edge: hold it (and release it realigned)
    assign hold_req     = run && ((st == S_CHG_LOAD) || (st == S_IDLE && cal) ||
                                  (st == S_CAL_NEXT && run_n != 5'd20));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; run_n <= 5'd20; tgt_n <= 5'd20; run_coarse <= 6'd32; c_new <= 6'd32;
            f_new <= '0; cnt <= '0; chg_cnt <= '0; k <= '0; dreg <= '0; dneg <= 1'b0;
            nhop <= '0; fw <= '0;
            band_fail <= '0; cal_done <= 1'b0; chg_active <= 1'b0; mon_arm <= 1'b0;
            gn_start <= 1'b0; st_we <= 1'b0; err_band_set <= 1'b0;
            dv_start <= 1'b0; dv_num <= '0; dv_den <= '0;
        end else begin
            gn_start <= 1'b0; st_we <= 1'b0; err_band_set <= 1'b0;
            dv_start <= 1'b0;

            // a commanded change: blanking ends at the new lock or after 2 us
            if (chg_active) begin
                chg_cnt <= chg_cnt + 9'd1;
                if ((st == S_RUN && lock_int) || chg_cnt == 9'(ARM_CYCLES)) chg_active <= 1'b0;
            end

            if (!run) begin
                st <= S_IDLE; mon_arm <= 1'b0; chg_active <= 1'b0;
            end else begin
                case (st)
                    S_IDLE: begin
                        if (cal) begin
                            st <= S_CAL_WAIT; run_n <= 5'd10; cnt <= '0;
                            band_fail <= '0; cal_done <= 1'b0;
                        end else begin
                            st <= S_RUN; run_n <= ratio; run_coarse <= t_coarse[ri_r];
                            mon_arm <= 1'b0;
                        end
                    end
                    S_CAL_WAIT: begin
                        cnt <= cnt + 5'd1;
                        if (cnt == 5'd15) st <= S_CAL_BS;
                    end
                    S_CAL_BS: if (bs_done) begin
                        if (bs_fail) begin
                            band_fail[ri_n] <= 1'b1; st <= S_CAL_NEXT;
                        end else begin
                            gn_start <= 1'b1; st <= S_CAL_GN;
                        end
                    end
                    S_CAL_GN: if (gn_done) begin
                        if (gn_fail) band_fail[ri_n] <= 1'b1;
                        else         st_we <= 1'b1;
                        st <= S_CAL_NEXT;
                    end
                    S_CAL_NEXT: begin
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
                            tgt_n <= ratio; f_new <= t_fine[ri_r]; c_new <= t_coarse[ri_r];
                            chg_active <= 1'b1; chg_cnt <= '0; mon_arm <= 1'b1;
                            st <= S_CHG_LOAD;
                        end
                    end
                    S_NORUN: if (!band_fail[ri_r]) begin
                        tgt_n <= ratio; f_new <= t_fine[ri_r]; c_new <= t_coarse[ri_r];
                        chg_active <= 1'b1; chg_cnt <= '0; mon_arm <= 1'b1;
                        st <= S_CHG_LOAD;
                    end
                    S_RUN: begin
                        if (!mon_arm && lock_int && !manual) mon_arm <= 1'b1;
                        if (ratio != run_n) begin
                            tgt_n <= ratio; chg_active <= 1'b1; chg_cnt <= '0; k <= '0;
                            st <= S_CHG_CALC;
                        end else if (hop) begin
                            run_coarse <= hop_coarse;
                        end
                    end
                    S_CHG_CALC: begin
                        case (k)
                            2'd0: begin
                                dreg <= d_now; dneg <= (d_now < 0);
                                if (t_kc[ri_n] != 16'd0 && t_kc[ri_t] != 16'd0 && d_now != 0) begin
                                    dv_start <= 1'b1;
                                    dv_num   <= d_mag * t_kc[ri_n];      // 16 x 16 bits
                                    dv_den   <= t_kc[ri_t];
                                    k <= 2'd1;
                                end else begin
                                    k <= 2'd2;
                                end
                            end
                            2'd1: if (dv_done) begin
                                dreg <= d_scaled; k <= 2'd2;
                            end
                            2'd2: begin
                                fw <= 24'($signed({1'b0, t_fine[ri_t]})) + dreg;
                                c_new <= t_coarse[ri_t]; nhop <= '0; k <= 2'd3;
                            end
                            default: begin
                                fw <= f_tmp; c_new <= c_tmp; nhop <= nhop + 2'd1;
                                if (!moved) begin
                                    f_new <= f_calc[13:0];
                                    st <= S_CHG_LOAD;
                                end
                            end
                        endcase
                    end
                    S_CHG_LOAD: begin
                        run_n <= tgt_n; run_coarse <= c_new; st <= S_RUN;
                    end
                    default: st <= S_IDLE;
                endcase
            end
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
