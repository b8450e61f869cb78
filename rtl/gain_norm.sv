// gain_norm: lock, gain normalization and band offset of one ratio at its band (plan section 4,
// design review R9). Runs after band_search; the sequencer drives the loop from its outputs.
//
//  0. FLL    one race at fine KS and one at fine FHI = 50 (loop open) give the fine code of zero
//            frequency error by interpolation, est = KS + (FHI - KS) (n_KS - 2048) / (n_KS - n_FHI),
//            clamped to KS..55: the loop closes within a few LSB of lock. (A start at KS can
//            be 30 LSB off, 35 TDC LSB a cycle at N = 20: the saturated TDC then reads +8 and
//            -8 about equally and the loop never pulls in; seen in the loop bench at N = 20.)
//  1. LOCK   close the loop at the band's coarse code from the estimate with the conservative gains
//            (Kp 1/8, Ki 1/128, the sequencer's); wait for the internal lock (not the port, S3), then SETTLE_LOCK
//            more cycles; I_lock (Q6.8) is the lock code, L its nearest integer (kept in 8..55).
//  2. K      loop open at L-8, then L+8: eight races each (2^14 reference cycles) give the
//            divided counts n-, n+; Kc = n- - n+ is K_fine as a count difference over 2^14
//            cycles for 16 fine LSB (MEAS 0). K_fine = Kc * N * fref / 2^18.
//  3. OFFSET the band offset (fine codes between band b and b+1 at equal frequency, b = c, or
//            c - 1 at c = 63), measured where hops use it: four races (2^13 cycles) at band
//            b + 1, fine 16 give n_o, four at band b, fine 48 give n_a; the offset is
//            32 + 32 (n_a - n_o) / Kc fine LSB, Q8.8 = 8192 + 8192 (n_a - n_o) / Kc. Only the
//            residual from 32 LSB rides on the secant slope Kc. (Measured at the lock code on
//            the next band instead, it was 5 LSB short at the range's ends, where the fine
//            slope differs by 15 %: a hop then saturated the TDC for 8 samples in the loop bench.)
//  4. RELOCK close the loop again from I_lock; wait for lock and 64 cycles.
//  5. WALKS  integrator frozen, fine stepped -2 / +2 about I_lock (the sigma-delta keeps the
//            step exact in the mean): the phase walks at 2G TDC LSB a cycle. From a turn beyond
//            -7 (+7), the fresh samples from the first with e >= -6 to the first with e >= +6
//            (and back down) are one walk: T cycles over a span of |e_end - e_start| (12..14)
//            LSB. Rising window only (e in -7..+8), far from ckr. After NWALK = 16 walks,
//            G = Ssum / (2 Tsum). (Counting cycles over a fixed 12 LSB alone gave G 9 % high
//            at N = 20, where a walk takes only 5 cycles: its end overshoots 6 by up to 2G.)
//  6. CALC   four divisions: G (Q4.12) = 2048 Ssum / Tsum; tau (ps, Q8.8) = Kc * 62.5 / G =
//            Kc / (65.536 G) = 125 Kc Tsum / (16 Ssum); Kp, Ki for 10 MHz and zeta 1.2 on the
//            sampled loop with its delay (rtl/README.md, "Loop gains"): the code answers divided
//            edge k at ckr, (1 + a) reference cycles later, a = 1/2 + 2.5/N + 52 ps/T (ckr two
//            DCO cycles and 52 ps after the reference's falling edge): G*Kp = GKP(N),
//            G*Ki = GKI(N) (0.1429 / 0.00355 at N = 10 .. 0.1461 / 0.00371 at N = 20), so
//            Kp (Q4.12) = GKP * 4096 / G = KPC(N) * Tsum / Ssum, KPC = 8192 GKP,
//            Ki (Q0.16) = GKI * 65536 / G = KIC(N) * Tsum / Ssum, KIC = 131072 GKI.
//     G's error: the e quantization at both ends of 16 walks of 12..14 LSB, the TDC's step
//     error over the span, and I_lock's wander (Ki * e); the budget is +-10 % in all (R9).
// `fail` (no lock, a walk that never ends, Kc <= 0) leaves the ratio's band failed.
// `quick` (a ratio searched again after 2 us unlocked, plan section 5): steps 2 to 4 and the tau
// and offset divisions are skipped (about 200 us of races), so the search ends about 110 us after
// it starts, within a supply step's dwell; only r_fine, r_g, r_kp and r_ki are new (the row keeps
// its K_fine, offset and tau, which move little with temperature and supply).
module gain_norm #(
    parameter int KS          = 11,
    parameter int LOCK_TO     = 8191,   // ckr cycles allowed for a calibration lock
    parameter int SETTLE_LOCK = 512,
    parameter int WALK_TO     = 511,    // ckr cycles allowed for one phase of a walk
    parameter int NWALK       = 16
) (
    input  logic              clk,        // ckr
    input  logic              rst_n,
    input  logic              start,      // one-cycle pulse, code_in valid
    input  logic              abort,
    input  logic [5:0]        code_in,    // band search's result
    input  logic [4:0]        n,          // the ratio being normalized (its loop delay)
    input  logic              quick,      // with start: lock and walks only (a re-search)
    input  logic [13:0]       integ,      // filter's integrator, Q6.8
    input  logic signed [4:0] e,
    input  logic              fresh,
    input  logic              lock_int,   // internal lock
    input  logic              race_done,
    input  logic [11:0]       race_count,
    // loop drive while busy
    output logic              closed,
    output logic              walk,
    output logic              walk_up,
    output logic [13:0]       preset,     // Q6.8 (loop open)
    output logic [5:0]        coarse,
    output logic              race_restart,
    output logic              busy,
    output logic              done,       // one-cycle pulse: results valid
    output logic              fail,
    // results
    output logic [13:0]       r_fine,     // I_lock, Q6.8
    output logic [15:0]       r_kp,       // Q4.12
    output logic [15:0]       r_ki,       // Q0.16
    output logic [15:0]       r_off,      // Q8.8, signed
    output logic [15:0]       r_kc,
    output logic [15:0]       r_g,        // Q4.12
    output logic [15:0]       r_tau       // ps, Q8.8
);
    typedef enum logic [3:0] {G_IDLE, G_FLL, G_DIV_EST, G_ENTRY, G_LOCK, G_SETTLE, G_COUNT,
                              G_RELOCK_E, G_RELOCK, G_WALK, G_DIV_G, G_DIV_KP, G_DIV_KI,
                              G_DIV_TAU, G_DIV_OFF, G_DONE} gst_t;
    localparam int FHI = 50;              // the FLL's second race, fine code
    gst_t        st;
    logic [13:0] cnt;
    logic [5:0]  c, lc;
    logic [1:0]  which;                   // count set: 0 L-8, 1 L+8, 2 band b+1 at 16, 3 band b at 48
    logic [15:0] n_o;
    logic        fhi;                     // FLL race: 0 at KS, 1 at FHI
    logic [11:0] n_ks;
    logic [13:0] est;                     // Q6.8
    logic [3:0]  nr;                      // races summed
    logic        counting;
    logic [15:0] acc, nm, np;
    logic [1:0]  wph;                     // walk phase: 0 seek the turn, 1 wait start, 2 timing
    logic [4:0]  nw;
    logic [9:0]  wt;
    logic [12:0] tsum;
    logic [8:0]  ssum;                    // sum of walk spans, TDC LSB
    logic signed [4:0] e_st;              // e at a walk's start
    logic        relocked;
    logic        qk;                      // this run is quick
    // divider
    logic        dv_start, dv_done;
    logic [31:0] dv_num, dv_quo;
    logic [15:0] dv_den;

    /* verilator lint_off PINCONNECTEMPTY */
    udiv u_div (.clk(clk), .rst_n(rst_n), .start(dv_start), .num(dv_num), .den(dv_den),
                .busy(), .done(dv_done), .quo(dv_quo));
    /* verilator lint_on PINCONNECTEMPTY */

    logic [5:0]  lround;
    logic signed [17:0] d2;               // n_a - n_o
    logic [5:0]  b;                       // lower band of the offset pair
    logic [4:0]  span;                    // |e - e_st| at a walk's end
    logic [31:0] kt;
    logic [10:0] kpc;                     // 8192 G*Kp of ratio n
    logic [8:0]  kic;                     // 131072 G*Ki of ratio n

    // G*Kp, G*Ki for 10.5 MHz (-3 dB) and 1.18 dB peaking on the sampled loop, zeta = 1.2
    // (G*Ki = (G*Kp / 2 zeta)^2), w_n found per N on P(z) = G z^-2 ((1 - a) + a z^-1) / (1 - z^-1)
    // with a = 1/2 + 2.5/N + 0.013 (a development session's sweep, 2026-12-20, the C++ model's
    // equation, rtl/README.md "Loop gains"). 10.5, not 10: the loop with the TDC's quantization
    // and the ring's noise measures about 5 % below the linear sampled loop (the C++ model, tt
    // case: 9.44-9.51 MHz from a 10.0 MHz design), so the measured point lands near 10 MHz.
    always_comb begin
        case (n)
            5'd10: begin kpc = 11'd1171; kic = 9'd465; end
            5'd11: begin kpc = 11'd1176; kic = 9'd469; end
            5'd12: begin kpc = 11'd1179; kic = 9'd472; end
            5'd13: begin kpc = 11'd1183; kic = 9'd474; end
            5'd14: begin kpc = 11'd1186; kic = 9'd477; end
            5'd15: begin kpc = 11'd1188; kic = 9'd479; end
            5'd16: begin kpc = 11'd1190; kic = 9'd480; end
            5'd17: begin kpc = 11'd1192; kic = 9'd482; end
            5'd18: begin kpc = 11'd1194; kic = 9'd483; end
            5'd19: begin kpc = 11'd1195; kic = 9'd485; end
            default: begin kpc = 11'd1197; kic = 9'd486; end
        endcase
    end

    always_comb begin
        lround = integ[13:8] + 6'(integ[7]);
        if (lround < 6'd8)  lround = 6'd8;
        if (lround > 6'd55) lround = 6'd55;
        b     = (c == 6'd63) ? c - 6'd1 : c;
        d2    = $signed({2'd0, acc}) - $signed({2'd0, n_o});
        span  = walk_up ? 5'(e - e_st) : 5'(e_st - e);
        kt    = r_kc * {3'd0, tsum};                  // 16 x 16 bits
    end

    assign busy         = (st != G_IDLE);
    assign closed       = (st == G_LOCK) || (st == G_SETTLE) || (st == G_RELOCK) ||
                          (st == G_DIV_G) || (st == G_DIV_KP) || (st == G_DIV_KI) ||
                          (st == G_DIV_TAU) || (st == G_DIV_OFF);
    assign walk         = (st == G_WALK);
    assign race_restart = (st == G_COUNT || st == G_FLL) && !counting && (cnt == 14'd7);

    always_comb begin
        coarse = c;
        preset = {6'(KS), 8'd0};
        if (st == G_COUNT) begin
            case (which)
                2'd0:    preset = {lc - 6'd8, 8'd0};
                2'd1:    preset = {lc + 6'd8, 8'd0};
                2'd2:    begin preset = {6'd16, 8'd0}; coarse = b + 6'd1; end
                default: begin preset = {6'd48, 8'd0}; coarse = b; end
            endcase
        end else if (st == G_FLL) begin
            preset = fhi ? {6'(FHI), 8'd0} : {6'(KS), 8'd0};
        end else if (st == G_RELOCK_E) begin
            preset = r_fine;
        end else if (st == G_ENTRY) begin
            preset = est;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= G_IDLE; cnt <= '0; c <= '0; lc <= '0; which <= '0; nr <= '0;
            counting <= 1'b0; acc <= '0; nm <= '0; np <= '0; wph <= '0; nw <= '0; wt <= '0;
            fhi <= 1'b0; n_ks <= '0; est <= '0; ssum <= '0; e_st <= '0; n_o <= '0;
            tsum <= '0; relocked <= 1'b0; qk <= 1'b0; walk_up <= 1'b0; done <= 1'b0; fail <= 1'b0;
            dv_start <= 1'b0; dv_num <= '0; dv_den <= '0;
            r_fine <= '0; r_kp <= '0; r_ki <= '0; r_off <= '0; r_kc <= '0; r_g <= '0; r_tau <= '0;
        end else begin
            done     <= 1'b0;
            dv_start <= 1'b0;
            if (abort) begin
                st <= G_IDLE;
            end else begin
                case (st)
                    G_IDLE: if (start) begin
                        c <= code_in; fail <= 1'b0; cnt <= '0; relocked <= 1'b0; qk <= quick;
                        fhi <= 1'b0; counting <= 1'b0;
                        st <= G_FLL;
                    end
                    G_FLL: begin
                        if (!counting) begin
                            cnt <= cnt + 14'd1;
                            if (race_restart) counting <= 1'b1;
                        end else if (race_done) begin
                            counting <= 1'b0; cnt <= '0;
                            if (!fhi) begin
                                n_ks <= race_count; fhi <= 1'b1;
                            end else begin
                                st <= G_DIV_EST;
                                dv_start <= 1'b1;
                                dv_num <= (n_ks > 12'd2048) ? 32'(n_ks - 12'd2048) * 32'((FHI - KS) * 256) : 32'd0;
                                dv_den <= (n_ks > race_count) ? 16'(n_ks - race_count) : 16'd0;
                            end
                        end
                    end
                    G_DIV_EST: if (dv_done) begin
                        // KS + quotient, Q6.8, kept in KS..55
                        if (dv_quo > 32'(55 * 256 - KS * 256)) est <= 14'd14080;
                        else est <= 14'(KS * 256) + dv_quo[13:0];
                        st <= G_ENTRY;
                    end
                    G_ENTRY: st <= G_LOCK;            // one open cycle at the estimate, then closed
                    G_LOCK, G_RELOCK: begin
                        cnt <= cnt + 14'd1;
                        if (lock_int) begin
                            cnt <= '0; st <= G_SETTLE;
                        end else if (cnt == 14'(LOCK_TO)) begin
                            fail <= 1'b1; done <= 1'b1; st <= G_IDLE;
                        end
                    end
                    G_SETTLE: begin
                        cnt <= cnt + 14'd1;
                        if (!relocked && cnt == 14'(SETTLE_LOCK)) begin
                            r_fine <= integ; lc <= lround; which <= 2'd0;
                            cnt <= '0; counting <= 1'b0; nr <= '0; acc <= '0;
                            if (qk) relocked <= 1'b1;         // quick: straight to the walks
                            else    st <= G_COUNT;
                        end else if (relocked && cnt == 14'd64) begin
                            cnt <= '0; wph <= 2'd0; nw <= '0; wt <= '0; tsum <= '0; ssum <= '0;
                            walk_up <= 1'b0; st <= G_WALK;
                        end
                    end
                    G_COUNT: begin
                        if (!counting) begin
                            cnt <= cnt + 14'd1;
                            if (race_restart) counting <= 1'b1;
                        end else if (race_done) begin
                            acc <= acc + 16'(race_count);
                            nr  <= nr + 4'd1;
                            if (nr == ((which[1]) ? 4'd3 : 4'd7)) begin
                                counting <= 1'b0; cnt <= '0; nr <= '0; acc <= '0;
                                case (which)
                                    2'd0: begin nm <= acc + 16'(race_count); which <= 2'd1; end
                                    2'd1: begin np <= acc + 16'(race_count); which <= 2'd2; end
                                    2'd2: begin n_o <= acc + 16'(race_count); which <= 2'd3; end
                                    default: begin
                                        acc <= acc + 16'(race_count);   // n_a kept in acc
                                        r_kc <= nm - np;
                                        st <= G_RELOCK_E;
                                    end
                                endcase
                            end
                        end
                    end
                    G_RELOCK_E: begin
                        if ($signed(r_kc) <= 0) begin
                            fail <= 1'b1; done <= 1'b1; st <= G_IDLE;
                        end else begin
                            relocked <= 1'b1; cnt <= '0; st <= G_RELOCK;
                        end
                    end
                    G_WALK: begin
                        wt <= wt + 10'd1;
                        if (wt == 10'(WALK_TO)) begin
                            fail <= 1'b1; done <= 1'b1; st <= G_IDLE;
                        end else if (fresh) begin
                            case (wph)
                                2'd0: if (!walk_up && e <= -5'sd7) begin
                                          walk_up <= 1'b1; wph <= 2'd1; wt <= '0;
                                      end else if (walk_up && e >= 5'sd7) begin
                                          walk_up <= 1'b0; wph <= 2'd1; wt <= '0;
                                      end
                                2'd1: if ((walk_up && e >= -5'sd6) || (!walk_up && e <= 5'sd6)) begin
                                          wph <= 2'd2; wt <= '0; e_st <= e;
                                      end
                                default: if ((walk_up && e >= 5'sd6) || (!walk_up && e <= -5'sd6)) begin
                                          tsum <= tsum + 13'(wt) + 13'd1;
                                          ssum <= ssum + 9'(span);
                                          nw   <= nw + 5'd1;
                                          wph  <= 2'd0; wt <= '0;
                                          if (nw == 5'(NWALK - 1)) begin
                                              st <= G_DIV_G;
                                              dv_start <= 1'b1;
                                              dv_num <= 32'(ssum + 9'(span)) << 11;
                                              dv_den <= {3'd0, tsum + 13'(wt) + 13'd1};
                                          end
                                      end
                            endcase
                        end
                    end
                    G_DIV_G: if (dv_done) begin
                        r_g  <= (dv_quo > 32'hFFFF) ? 16'hFFFF : dv_quo[15:0];
                        dv_start <= 1'b1;
                        dv_num <= 32'(tsum) * 32'(kpc);
                        dv_den <= {7'd0, ssum};
                        st <= G_DIV_KP;
                    end
                    G_DIV_KP: if (dv_done) begin
                        r_kp <= (dv_quo > 32'hFFFF) ? 16'hFFFF : dv_quo[15:0];
                        dv_start <= 1'b1;
                        dv_num <= 32'(tsum) * 32'(kic);
                        dv_den <= {7'd0, ssum};
                        st <= G_DIV_KI;
                    end
                    G_DIV_KI: if (dv_done) begin
                        r_ki <= (dv_quo > 32'hFFFF) ? 16'hFFFF : dv_quo[15:0];
                        dv_num <= (kt > 32'd34359738) ? 32'hFFFFFFFF : kt * 32'd125;
                        dv_den <= {3'd0, ssum, 4'd0};
                        if (qk) begin
                            st <= G_DONE;                 // quick: tau and offset kept
                        end else begin
                            dv_start <= 1'b1; st <= G_DIV_TAU;
                        end
                    end
                    G_DIV_TAU: if (dv_done) begin
                        r_tau <= (dv_quo > 32'hFFFF) ? 16'hFFFF : dv_quo[15:0];
                        dv_start <= 1'b1;
                        dv_num <= (d2 < 0) ? 32'(-d2) << 13 : 32'(d2) << 13;
                        dv_den <= r_kc;
                        st <= G_DIV_OFF;
                    end
                    G_DIV_OFF: if (dv_done) begin
                        // 32 LSB plus or minus the residual; kept in 0..127 LSB
                        if (d2 < 0) r_off <= (dv_quo >= 32'd8192) ? 16'd0 : 16'd8192 - dv_quo[15:0];
                        else        r_off <= (dv_quo > 32'd24575) ? 16'h7FFF : 16'd8192 + dv_quo[15:0];
                        st <= G_DONE;
                    end
                    default: begin          // G_DONE
                        done <= 1'b1; st <= G_IDLE;
                    end
                endcase
            end
        end
    end
endmodule
