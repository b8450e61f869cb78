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
//  6. CALC   G (Q4.12) = 2048 Ssum / Tsum; tau (ps, Q8.8) = Kc * 62.5 / G =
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
//
// Products and quotients (plan section 6: one shared serial multiplier-divider). Three registers,
// R = {h (16), l (17)} and d (16), and one 17-bit adder do every product, every division and the
// race sums. A multiply step adds the multiplicand (d or a constant) to h when the multiplier's
// next bit (l[0]) is 1 and shifts R right: after k steps R = product * 2^(17 - k) (floored when
// k > 17). A division step shifts R left into the remainder h and subtracts d where it fits, the
// quotient bit entering l[0]: 17 steps give the quotient of R by d in l, its top bit l[16] being
// "quotient > 0xFFFF" (R[32:16] >= d), so every result is kept in 16 bits from l alone (d = 0
// gives all ones, a division by zero's quotient). The operations (k multiply steps, then 17):
//   EST  (n_KS - 2048) * 128 (FHI - KS), k = 16: R = (n_KS - 2048) (FHI - KS) 256; by
//        n_KS - n_FHI.
//   OFF  (n_a - n_o) * 8, k = 7: R = |n_a - n_o| << 13 (the multiplicand subtracted when
//        negative); by Kc. It comes first: n_a - n_o waits in d from step 3, which no division
//        uses before it.
//   G    (2 Ssum) * 1, k = 7: R = Ssum << 11; by Tsum.
//   KP   Tsum * KPC, k = 16: R = 2 Tsum KPC; by 2 Ssum (the same quotient as Tsum KPC / Ssum).
//   KI   Tsum * KIC, k = 16: R = 2 Tsum KIC; by 2 Ssum.
//   TAU  Kc * (125 Tsum), k = 20: R = floor(125 Kc Tsum / 8); by 2 Ssum, and floor(floor(x / 8) /
//        2S) = floor(x / 16S). The multiplier 125 Tsum = 128 Tsum - 3 Tsum is made a bit a step
//        from Tsum's bits as they leave l (seven bits of history, a carry and a borrow).
//        125 Kc Tsum < 2^35 (Kc < 2^15, Tsum < 2^13), so R < 2^32 holds it exactly but for the
//        three bits the divisor 2 Ssum gives back.
//   FOL  the row follower's carry (sequencer), while gain_norm is idle: |d| * b, k = 17, with h
//        loaded with floor(den / 2): R = |d| b + floor(den / 2) (the 17 steps shift h down
//        into l; |d| < 2^16, b < 2^12); by den (N' or X[N'], a rounded quotient). 35 cycles.
//        The follower asks (fol_req) and waits for fol_done; a calibration's or re-search's
//        start takes the unit at once (the request is served after gain_norm is idle again).
//        No FOL runs while gain_norm works, so d's n_a - n_o (below) is never overwritten.
// EST takes 34 ckr cycles; OFF 30, G, KP and KI 34 and TAU 38, 170 in all (102 quick): the
// calibration keeps the timing of one 34-cycle division each, its loop closed through them.
// The race sums of steps 0, 2 and 3 use the same adder on h: n_KS, then Kc = sum(L-8) - sum(L+8)
// and n_a - n_o as running sums (a count has 12 bits and eight of them stay below 2^15, so 16
// bits hold each signed sum exactly).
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
    // the row follower's carry on the same unit, while idle: q = (m b + floor(den / 2)) / den
    input  logic              fol_req,    // held until fol_done; served when idle, not starting
    input  logic [15:0]       fol_m,      // |d|, held while requested
    input  logic [11:0]       fol_b,      // N or X[N]
    input  logic [15:0]       fol_den,    // N' or X[N']
    output logic              fol_done,   // one-cycle pulse: fol_q valid, and held until the
    output logic [15:0]       fol_q,      // unit's next operation (kept in 16 bits)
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
    typedef enum logic [4:0] {G_IDLE, G_FLL, G_DIV_EST, G_ENTRY, G_LOCK, G_SETTLE, G_COUNT,
                              G_RELOCK_E, G_RELOCK, G_WALK, G_DIV_OFF, G_DIV_G, G_DIV_KP,
                              G_DIV_KI, G_DIV_TAU, G_DONE, G_FOL} gst_t;
    localparam int FHI = 50;              // the FLL's second race, fine code
    // cnt: the lock and settle timeouts (LOCK_TO needs 13 bits), the wait before a race, a walk
    // phase's timer (its low 10 bits, compared with WALK_TO) and a division state's step (< 38)
    localparam int CMAX = (LOCK_TO > SETTLE_LOCK) ? LOCK_TO : SETTLE_LOCK;
    localparam int CW   = (CMAX > 1023) ? $clog2(CMAX + 1) : 10;
    gst_t          st;
    logic [CW-1:0] cnt;
    logic [1:0]    which;                 // count set: 0 L-8, 1 L+8, 2 band b+1 at 16, 3 band b at 48
    logic          fhi;                   // FLL race: 0 at KS, 1 at FHI
    logic [2:0]    nr;                    // races summed in a set, 0..7
    logic          counting;
    logic [1:0]    wph;                   // walk phase: 0 seek the turn, 1 wait start, 2 timing
    logic [4:0]    nw;                    // walks done, to NWALK - 1
    logic [12:0]   tsum;                  // 16 walks of at most 511 cycles: < 2^13 (8176)
    logic [8:0]    ssum;                  // sum of walk spans, TDC LSB: 16 spans < 32
    logic signed [4:0] e_st;              // e at a walk's start
    logic          relocked;
    logic          qk;                    // this run is quick
    // the serial multiplier-divider
    logic [15:0]   h;                     // R's upper part: race sum, product, remainder (< d)
    logic [16:0]   l;                     // R's lower part: multiplier, then 16-bit quotient and
                                          // its overflow bit
    logic [15:0]   d;                     // multiplicand or divisor: Kc, 2 Ssum, Tsum, sums < 2^16
    logic          dneg;                  // OFF: n_a - n_o < 0
    logic [6:0]    xh;                    // TAU: Tsum's last seven bits out of l
    logic          c3, bw;                // TAU: carry of 3 Tsum, borrow of 128 Tsum - 3 Tsum

    logic [5:0]  lc;                      // lock code L, from I_lock
    logic [13:0] est;                     // FLL estimate, Q6.8, from EST's quotient
    logic [5:0]  b;                       // lower band of the offset pair
    logic [4:0]  span;                    // |e - e_st| at a walk's end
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
        lc = r_fine[13:8] + 6'(r_fine[7]);    // I_lock's nearest integer, kept in 8..55
        if (lc < 6'd8)  lc = 6'd8;
        if (lc > 6'd55) lc = 6'd55;
        b    = (code_in == 6'd63) ? code_in - 6'd1 : code_in;
        span = walk_up ? 5'(e - e_st) : 5'(e_st - e);
        // KS + EST's quotient, kept in KS..55
        if (l[16] || l[15:0] > 16'((55 - KS) * 256)) est = 14'(55 * 256);
        else                                          est = 14'(KS * 256) + l[13:0];
    end

    // ---- the division states' steps (j = cnt from 0 at the state's first edge) ----
    // EST, KP, KI: operands loaded as the state is entered; 16 multiply steps, 17 division steps.
    // OFF, G: operands loaded at j = 0 (G's Ssum, Tsum are new at the walk's last edge); 7
    //   multiply steps, then the divisor replaces the multiplicand; 17 division steps.
    // TAU: 20 multiply steps, the divisor replaces the multiplicand; 17 division steps.
    logic [5:0] j;
    logic       ld, mul_ph, div_ph, reload, op_end;
    assign j = cnt[5:0];
    // FOL: operands loaded as the state is entered (h = floor(den / 2), l = b, d = den); 17
    //   multiply steps by m (R = m b + floor(den / 2) exactly: the 17 steps shift h down into
    //   l), 17 division steps by d.
    always_comb begin
        ld = 1'b0; mul_ph = 1'b0; div_ph = 1'b0; reload = 1'b0; op_end = 1'b0;
        case (st)
            G_FOL: if (!start) begin             // a start ends it at once
                mul_ph = (j <= 6'd16);
                div_ph = (j >= 6'd17) && (j <= 6'd33);
                op_end = (j == 6'd34);
            end
            G_DIV_EST, G_DIV_KP, G_DIV_KI: begin
                mul_ph = (j <= 6'd15);
                div_ph = (j >= 6'd16) && (j <= 6'd32);
                op_end = (j == 6'd33);
            end
            G_DIV_OFF, G_DIV_G: begin
                ld     = (j == 6'd0);
                mul_ph = (j >= 6'd1) && (j <= 6'd7);
                reload = (j == 6'd7);
                div_ph = (j >= 6'd8) && (j <= 6'd24);
                op_end = (j == ((st == G_DIV_OFF) ? 6'd29 : 6'd33));
            end
            G_DIV_TAU: begin
                mul_ph = (j <= 6'd19);
                reload = (j == 6'd19);
                div_ph = (j >= 6'd20) && (j <= 6'd36);
                op_end = (j == 6'd37);
            end
            default: ;
        endcase
    end

    // TAU's multiplier bit j of 125 Tsum = 128 Tsum - 3 Tsum, from Tsum's bit j (l[0]; zero from
    // j = 16, when the product's own bits come down to l[0]) and the seven before it
    logic x_j, y_j, m_j, c3_n, bw_n, mbit;
    assign x_j  = l[0] & ~j[4];
    assign y_j  = x_j ^ xh[0] ^ c3;                          // bit j of 3 Tsum
    assign c3_n = (x_j & xh[0]) | (x_j & c3) | (xh[0] & c3);
    assign m_j  = xh[6] ^ y_j ^ bw;                          // bit j of 128 Tsum - 3 Tsum
    assign bw_n = (~xh[6] & (y_j | bw)) | (y_j & bw);
    assign mbit = (st == G_DIV_TAU) ? m_j : l[0];

    // the adder: h + multiplicand (multiply), {h, l[16]} - d (divide), h +- race_count (races)
    logic [16:0] a_op, b_op, s;
    logic        sub, cy;
    always_comb begin
        a_op = {1'b0, h};
        b_op = {1'b0, d};
        sub  = 1'b0;
        if (div_ph) begin
            a_op = {h, l[16]};
            sub  = 1'b1;
        end else if (mul_ph) begin
            case (st)
                G_DIV_EST: b_op = 17'((FHI - KS) * 128);  // k = 16 leaves R = 2 product
                G_DIV_KP:  b_op = {6'd0, kpc};
                G_DIV_KI:  b_op = {8'd0, kic};
                G_FOL:     b_op = {1'b0, fol_m};
                G_DIV_OFF: begin                     // n_a - n_o in d: subtracted when negative
                    b_op = {dneg, d};
                    sub  = dneg;
                end
                default: ;                           // G: 2 Ssum, TAU: Kc
            endcase
            if (!mbit) begin
                b_op = '0;
                sub  = 1'b0;
            end
        end else begin
            // a race's count into the sum: minus for n_FHI (FLL), the L+8 set and band b+1's set
            b_op = {5'd0, race_count};
            sub  = (st == G_FLL) ? fhi : (which == 2'd1 || which == 2'd2);
        end
        {cy, s} = {1'b0, a_op} + {1'b0, b_op ^ {17{sub}}} + 18'(sub);
    end

    // results from the quotient in l: kept in 16 bits; the band offset 32 LSB +- the residual
    logic [15:0] q_sat, off;
    assign q_sat = l[16] ? 16'hFFFF : l[15:0];
    always_comb begin
        if (dneg) off = (l[16] || l[15:13] != 3'd0)     ? 16'd0     : 16'd8192 - l[15:0];
        else      off = (l[16] || l[15:0] > 16'd24575)  ? 16'h7FFF  : 16'd8192 + l[15:0];
    end

    // ---- the multiplier-divider's registers: each source once, selected by the FSM's events ----
    logic fol_ld;
    assign fol_ld   = !abort && (st == G_IDLE) && !start && fol_req;
    assign fol_done = (st == G_FOL) && op_end;
    assign fol_q    = q_sat;
    logic race_ev, fll2, kc_ev, d2_ev, next_ev, h_clr, h_lo, h_hi, h_sh, d_s, d_ss, d_ts, d_kc;
    logic [15:0] h_in, d_in;
    logic [16:0] l_in;
    always_comb begin
        race_ev = !abort && counting && race_done && (st == G_FLL || st == G_COUNT);
        fll2    = race_ev && (st == G_FLL) && fhi;                  // EST's operands
        kc_ev   = race_ev && (st == G_COUNT) && (which == 2'd1) && (nr == 3'd7);
        d2_ev   = race_ev && (st == G_COUNT) && (which == 2'd3) && (nr == 3'd3);  // n_a - n_o
        next_ev = op_end && (st == G_DIV_G || st == G_DIV_KP || st == G_DIV_KI);
        // h: cleared before a sum or a product; a race's sum; a multiply or a division step
        h_clr = ((st == G_IDLE || st == G_FOL) && start) || fll2 || kc_ev || ld || next_ev ||
                (st == G_SETTLE && !relocked && cnt == CW'(SETTLE_LOCK));
        h_lo  = (race_ev && !fll2 && !kc_ev) || (div_ph && cy);
        h_hi  = mul_ph;
        h_sh  = div_ph && !cy;
        h_in  = ({16{h_lo}} & s[15:0]) | ({16{h_hi}} & s[16:1]) | ({16{h_sh}} & a_op[15:0]) |
                ({16{fol_ld}} & {1'b0, fol_den[15:1]});
        // l: the multiplier (n_KS - 2048, 8, 1 or Tsum), then the steps
        l_in  = ({17{mul_ph}} & {s[0], l[16:1]}) | ({17{div_ph}} & {l[15:0], cy}) |
                ({17{fll2}} & {6'd0, h[10:0] & {11{h[11]}}}) |
                ({17{ld && st == G_DIV_OFF}} & 17'd8) | ({17{ld && st == G_DIV_G}} & 17'd1) |
                ({17{next_ev}} & {4'd0, tsum}) | ({17{fol_ld}} & {5'd0, fol_b});
        // d: n_KS - n_FHI when positive (< 2^12), Kc until the last race, n_a - n_o, 2 Ssum,
        // Tsum, Kc
        d_s   = (fll2 && cy) || kc_ev || d2_ev;
        d_ss  = (ld && st == G_DIV_G) || (next_ev && st != G_DIV_KI) || (reload && st == G_DIV_TAU);
        d_ts  = reload && (st == G_DIV_G);
        d_kc  = (reload && st == G_DIV_OFF) || (next_ev && st == G_DIV_KI);
        d_in  = ({16{d_s}} & s[15:0]) | ({16{fol_ld}} & fol_den) |
                ({16{d_ss}} & {6'd0, ssum, 1'b0}) | ({16{d_ts}} & {3'd0, tsum}) |
                ({16{d_kc}} & r_kc);
    end

    // Each register of the unit behind its own clock gate (plan section 6): it is written only on
    // its events (h_in, l_in and d_in are AND-OR selections with no hold term), so a flop on the
    // gate's clock needs no hold multiplexer. While gain_norm is idle all four gates are shut.
    logic h_we, l_we, d_we, x_we, gclk_h, gclk_l, gclk_d, gclk_n, gclk_x;
    assign h_we = h_clr || h_lo || h_hi || h_sh || fol_ld;
    assign l_we = mul_ph || div_ph || fll2 || ld || next_ev || fol_ld;
    assign d_we = fll2 || kc_ev || d2_ev || (ld && st == G_DIV_G) || reload || next_ev || fol_ld;
    assign x_we = next_ev || mul_ph;
    cg_icg u_gh (.clk(clk), .en(h_we), .se(!rst_n), .gclk(gclk_h));
    cg_icg u_gl (.clk(clk), .en(l_we), .se(!rst_n), .gclk(gclk_l));
    cg_icg u_gd (.clk(clk), .en(d_we), .se(!rst_n), .gclk(gclk_d));
    cg_icg u_gn (.clk(clk), .en(ld),   .se(!rst_n), .gclk(gclk_n));
    cg_icg u_gx (.clk(clk), .en(x_we), .se(!rst_n), .gclk(gclk_x));
    always_ff @(posedge gclk_h or negedge rst_n) if (!rst_n) h <= '0; else h <= h_in;
    always_ff @(posedge gclk_l or negedge rst_n) if (!rst_n) l <= '0; else l <= l_in;
    always_ff @(posedge gclk_d or negedge rst_n) if (!rst_n) d <= '0; else d <= d_in;
    always_ff @(posedge gclk_n or negedge rst_n) if (!rst_n) dneg <= 1'b0; else dneg <= d[15];
    // TAU's multiplier history: cleared as Tsum enters l, shifted at each multiply step
    always_ff @(posedge gclk_x or negedge rst_n) begin
        if (!rst_n) begin
            xh <= '0; c3 <= 1'b0; bw <= 1'b0;
        end else begin
            xh <= {xh[5:0], x_j} & {7{!next_ev}};
            c3 <= c3_n && !next_ev;
            bw <= bw_n && !next_ev;
        end
    end

    // The results, each behind a gate opened by its one write: they hold from one calibration
    // (or re-search) to the next, which is nearly always.
    logic fine_we, kc_we, off_we, g_we, kp_we, ki_we, tau_we;
    logic gclk_fine, gclk_kc, gclk_off, gclk_g, gclk_kp, gclk_ki, gclk_tau;
    assign fine_we = !abort && (st == G_SETTLE) && !relocked && (cnt == CW'(SETTLE_LOCK));
    assign kc_we   = !abort && (st == G_COUNT) && counting && race_done && (which == 2'd3) &&
                     (nr == 3'd3);
    assign off_we  = !abort && (st == G_DIV_OFF) && op_end;
    assign g_we    = !abort && (st == G_DIV_G)   && op_end;
    assign kp_we   = !abort && (st == G_DIV_KP)  && op_end;
    assign ki_we   = !abort && (st == G_DIV_KI)  && op_end;
    assign tau_we  = !abort && (st == G_DIV_TAU) && op_end;
    cg_icg u_gfine (.clk(clk), .en(fine_we), .se(!rst_n), .gclk(gclk_fine));
    cg_icg u_gkc   (.clk(clk), .en(kc_we),   .se(!rst_n), .gclk(gclk_kc));
    cg_icg u_goff  (.clk(clk), .en(off_we),  .se(!rst_n), .gclk(gclk_off));
    cg_icg u_gg    (.clk(clk), .en(g_we),    .se(!rst_n), .gclk(gclk_g));
    cg_icg u_gkp   (.clk(clk), .en(kp_we),   .se(!rst_n), .gclk(gclk_kp));
    cg_icg u_gki   (.clk(clk), .en(ki_we),   .se(!rst_n), .gclk(gclk_ki));
    cg_icg u_gtau  (.clk(clk), .en(tau_we),  .se(!rst_n), .gclk(gclk_tau));
    always_ff @(posedge gclk_fine or negedge rst_n) if (!rst_n) r_fine <= '0; else r_fine <= integ;
    always_ff @(posedge gclk_kc   or negedge rst_n) if (!rst_n) r_kc   <= '0; else r_kc   <= d;
    always_ff @(posedge gclk_off  or negedge rst_n) if (!rst_n) r_off  <= '0; else r_off  <= off;
    always_ff @(posedge gclk_g    or negedge rst_n) if (!rst_n) r_g    <= '0; else r_g    <= q_sat;
    always_ff @(posedge gclk_kp   or negedge rst_n) if (!rst_n) r_kp   <= '0; else r_kp   <= q_sat;
    always_ff @(posedge gclk_ki   or negedge rst_n) if (!rst_n) r_ki   <= '0; else r_ki   <= q_sat;
    always_ff @(posedge gclk_tau  or negedge rst_n) if (!rst_n) r_tau  <= '0; else r_tau  <= q_sat;

    // The walks' sums, count and start level, behind gates opened by the walks' events: they
    // change only in WALK (tsum each timing cycle) and hold from one calibration to the next.
    logic walk_ini, walk_on, walk_st, walk_end, gclk_ts, gclk_ss, gclk_es;
    assign walk_ini = !abort && (st == G_SETTLE) && relocked && (cnt == CW'(64));
    assign walk_on  = !abort && (st == G_WALK) && (cnt[9:0] != 10'(WALK_TO)) && fresh;
    assign walk_st  = walk_on && (wph == 2'd1) &&
                      ((walk_up && e >= -5'sd6) || (!walk_up && e <= 5'sd6));
    assign walk_end = walk_on && (wph == 2'd2) &&
                      ((walk_up && e >= 5'sd6) || (!walk_up && e <= -5'sd6));
    cg_icg u_gts (.clk(clk), .en(walk_ini || (!abort && st == G_WALK && wph == 2'd2)),
                  .se(!rst_n), .gclk(gclk_ts));
    cg_icg u_gss (.clk(clk), .en(walk_ini || walk_end), .se(!rst_n), .gclk(gclk_ss));
    cg_icg u_ges (.clk(clk), .en(walk_st), .se(!rst_n), .gclk(gclk_es));
    always_ff @(posedge gclk_ts or negedge rst_n) begin
        if (!rst_n)        tsum <= '0;
        else if (walk_ini) tsum <= '0;
        else               tsum <= tsum + 13'd1;
    end
    always_ff @(posedge gclk_ss or negedge rst_n) begin
        if (!rst_n) begin
            ssum <= '0; nw <= '0;
        end else if (walk_ini) begin
            ssum <= '0; nw <= '0;
        end else begin
            ssum <= ssum + 9'(span); nw <= nw + 5'd1;
        end
    end
    always_ff @(posedge gclk_es or negedge rst_n) begin
        if (!rst_n) e_st <= '0;
        else        e_st <= e;
    end

    assign busy         = (st != G_IDLE);
    assign closed       = (st == G_LOCK) || (st == G_SETTLE) || (st == G_RELOCK) ||
                          (st == G_DIV_G) || (st == G_DIV_KP) || (st == G_DIV_KI) ||
                          (st == G_DIV_TAU) || (st == G_DIV_OFF);
    assign walk         = (st == G_WALK);
    assign race_restart = (st == G_COUNT || st == G_FLL) && !counting && (cnt == CW'(7));

    always_comb begin
        coarse = code_in;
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
            st <= G_IDLE; cnt <= '0; which <= '0; nr <= '0; counting <= 1'b0;
            wph <= '0; fhi <= 1'b0;
            relocked <= 1'b0; qk <= 1'b0; walk_up <= 1'b0; done <= 1'b0; fail <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                st <= G_IDLE;
            end else begin
                case (st)
                    G_IDLE, G_FOL: if (start) begin     // a start takes the unit from the follower
                        fail <= 1'b0; cnt <= '0; relocked <= 1'b0; qk <= quick;
                        fhi <= 1'b0; counting <= 1'b0;
                        st <= G_FLL;
                    end else if (st == G_IDLE) begin
                        if (fol_ld) begin
                            cnt <= '0; st <= G_FOL;
                        end
                    end else begin                       // G_FOL: the follower's carry
                        cnt <= cnt + 1'b1;
                        if (op_end) begin
                            cnt <= '0; st <= G_IDLE;
                        end
                    end
                    G_FLL: begin
                        if (!counting) begin
                            cnt <= cnt + 1'b1;
                            if (race_restart) counting <= 1'b1;
                        end else if (race_done) begin
                            counting <= 1'b0; cnt <= '0;
                            if (!fhi) fhi <= 1'b1;                // h = n_KS
                            else      st <= G_DIV_EST;
                        end
                    end
                    G_DIV_EST: begin
                        cnt <= cnt + 1'b1;
                        if (op_end) begin
                            cnt <= '0; st <= G_ENTRY;             // est follows from l
                        end
                    end
                    G_ENTRY: st <= G_LOCK;            // one open cycle at the estimate, then closed
                    G_LOCK, G_RELOCK: begin
                        cnt <= cnt + 1'b1;
                        if (lock_int) begin
                            cnt <= '0; st <= G_SETTLE;
                        end else if (cnt == CW'(LOCK_TO)) begin
                            fail <= 1'b1; done <= 1'b1; st <= G_IDLE;
                        end
                    end
                    G_SETTLE: begin
                        cnt <= cnt + 1'b1;
                        if (!relocked && cnt == CW'(SETTLE_LOCK)) begin
                            which <= 2'd0;                    // r_fine <= integ (fine_we)
                            cnt <= '0; counting <= 1'b0; nr <= '0;
                            if (qk) relocked <= 1'b1;         // quick: straight to the walks
                            else    st <= G_COUNT;
                        end else if (relocked && cnt == CW'(64)) begin
                            cnt <= '0; wph <= 2'd0;           // nw, tsum, ssum <= 0 (walk_ini)
                            walk_up <= 1'b0; st <= G_WALK;
                        end
                    end
                    G_COUNT: begin
                        if (!counting) begin
                            cnt <= cnt + 1'b1;
                            if (race_restart) counting <= 1'b1;
                        end else if (race_done) begin
                            nr <= nr + 3'd1;
                            if (nr == ((which[1]) ? 3'd3 : 3'd7)) begin
                                counting <= 1'b0; cnt <= '0; nr <= '0;
                                case (which)
                                    2'd0: which <= 2'd1;              // h = sum(L-8), kept
                                    2'd1: which <= 2'd2;              // d = Kc = sum(L-8) - sum(L+8)
                                    2'd2: which <= 2'd3;              // h = -n_o, kept
                                    default: begin                    // d = n_a - n_o until OFF
                                        st <= G_RELOCK_E;     // r_kc <= d (kc_we)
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
                        cnt <= cnt + 1'b1;                    // the phase's timer
                        // tsum counts the timing cycles (wph 2), e_st, ssum, nw: walk_st, walk_end
                        if (cnt[9:0] == 10'(WALK_TO)) begin
                            fail <= 1'b1; done <= 1'b1; st <= G_IDLE;
                        end else if (fresh) begin
                            case (wph)
                                2'd0: if (!walk_up && e <= -5'sd7) begin
                                          walk_up <= 1'b1; wph <= 2'd1; cnt <= '0;
                                      end else if (walk_up && e >= 5'sd7) begin
                                          walk_up <= 1'b0; wph <= 2'd1; cnt <= '0;
                                      end
                                2'd1: if ((walk_up && e >= -5'sd6) || (!walk_up && e <= 5'sd6)) begin
                                          wph <= 2'd2; cnt <= '0;
                                      end
                                default: if ((walk_up && e >= 5'sd6) || (!walk_up && e <= -5'sd6)) begin
                                          wph  <= 2'd0; cnt <= '0;
                                          if (nw == 5'(NWALK - 1)) begin
                                              if (qk) st <= G_DIV_G;      // quick: offset kept
                                              else    st <= G_DIV_OFF;
                                          end
                                      end
                            endcase
                        end
                    end
                    G_DIV_OFF: begin
                        cnt <= cnt + 1'b1;
                        if (op_end) begin
                            cnt <= '0; st <= G_DIV_G;         // r_off <= off (off_we)
                        end
                    end
                    G_DIV_G, G_DIV_KP, G_DIV_KI: begin
                        cnt <= cnt + 1'b1;
                        if (op_end) begin
                            cnt <= '0;
                            case (st)
                                G_DIV_G:  st <= G_DIV_KP;             // r_g  <= q_sat (g_we)
                                G_DIV_KP: st <= G_DIV_KI;             // r_kp <= q_sat (kp_we)
                                default:  begin                       // r_ki <= q_sat (ki_we)
                                    if (qk) st <= G_DONE;             // quick: tau and offset kept
                                    else    st <= G_DIV_TAU;
                                end
                            endcase
                        end
                    end
                    G_DIV_TAU: begin
                        cnt <= cnt + 1'b1;
                        if (op_end) begin
                            st <= G_DONE;                     // r_tau <= q_sat (tau_we)
                        end
                    end
                    default: begin          // G_DONE
                        done <= 1'b1; st <= G_IDLE;
                    end
                endcase
            end
        end
    end
endmodule
