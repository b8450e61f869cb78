// tracker: in-lock band hopping (plan section 5, design review R4).
// While enabled (loop running closed at the programmed ratio, internal lock held, CTRL.track_en),
// an integrator in the outer 15 % of the fine range (I < 9.45 or I > 53.55 fine LSB) for 256
// consecutive ckr cycles steps the coarse code by one and moves the integrator by the band
// offset of the running ratio: I too high (DCO too fast for its band: it needs more load) ->
// coarse + 1 (slower band), I - offset; I too low -> coarse - 1, I + offset. The new I is
// clamped to 0..63. No hop without a measured offset (> 0) or beyond coarse 0 / 63.
//
// Wide offsets. With doubled wire loads the bands overlap less, and cold at ss an offset reaches
// 54 LSB (model, M-3's ss tables at wires = 2): more than the 44 LSB between the two thresholds,
// so a hop from 53.55 landed below 9.45 and the tracker hopped back and forth each 768 cycles
// until the code ran into an end. While offset + 1.5 oc is wider than 39 LSB the thresholds sit
// at the middle of the bands' overlap +- 2.5 LSB (31.5 +- (off/2 + 2.5), kept 2 LSB inside
// 0..63), so a hop lands 5 LSB inside the other threshold; below that they are 9.45 / 53.55.
//
// Pull-back. A hop that misses by more than the saturated proportional step (4 Kp 8 fine LSB)
// leaves the code near the new band's lock code with the TDC saturated, and loss of lock
// follows after 8 saturated samples (the first hops of the ss ramp at wires = 2 missed by
// 8.4 and 8.9 LSB: the offsets grow about 20 % cold, and nothing was learnt yet). In the first
// NWIN cycles after a hop each saturated sample moves I by 6 Kp toward the error (`pull`, a
// load of the filter's integrator); scaled by Kp it is the same phase correction a sample at
// every ratio and corner (1 LSB a sample held N = 15 and lost N = 20 by one sample; 2 LSB
// oscillated at wires = 1, tt, N = 20, whose G is 1.5 times higher).
//
// Learned offset. The offset is measured once, at calibration, at the row's own band and
// temperature. On the corner tables it shrinks as the ring heats (the fine step grows against
// the coarse step) and differs from band to band: over a 100 C ramp the hops missed by 1 to 7.5
// fine LSB, growing with the drift (model, tt/ss/ff tables), and a miss of 4.5 LSB or more at
// N = 20 lost lock. So each hop is followed by a settling window of SETTLE locked cycles, after
// which the miss, the settled integrator less the hop's I, is added to a correction oc of the
// offset (with the hop's sign). A hop moves I by offset + 1.5 oc: the offset's error grows with
// the drift, so the last correction alone falls short at the next band (with 1.0 oc the tt
// ramp's second hop at N = 20 still missed by 4.6 LSB and lost lock; with 1.5 oc it missed by
// 3.2 and held; misses elsewhere 0 to 3.4 LSB; model, tt/ss/ff tables). oc is cleared at every
// ratio change or re-search load (clr): it belongs to one row.
// `settling` is high from the hop to the end of the window, `settled` pulses at its end (the
// row follower takes the running row's codes then, without carrying the hop's miss to the
// other rows).
module tracker #(
    parameter int SETTLE = 512,                 // ckr cycles locked after a hop (2 us)
    parameter int NWIN   = 128                  // cycles after a hop in which I may be pulled
) (
    input  logic        clk,          // ckr
    input  logic        rst_n,
    input  logic        en,
    input  logic        clr,          // a new row is loaded: forget the learned correction
    input  logic [13:0] integ,        // Q6.8
    input  logic [5:0]  coarse,       // coarse code now
    input  logic [15:0] offset,       // Q8.8 signed, of the running ratio
    input  logic [15:0] kp,           // Q4.12, of the running ratio
    input  logic signed [4:0] e,
    input  logic        fresh,
    output logic        hop,          // one-cycle pulse: take hop_coarse and hop_i at this edge
    output logic [5:0]  hop_coarse,
    output logic [13:0] hop_i,        // Q6.8
    output logic        settling,     // a hop's settling window runs
    output logic        pull,         // one-cycle pulse: I <- pull_i at this edge
    output logic [13:0] pull_i
);
    localparam int LOW  = 2419;                 // 9.45 * 256
    localparam int HIGH = 13708;                // 53.55 * 256
    localparam int MID  = 8064;                 // 31.5 * 256, the fine range's middle
    localparam int HYS  = 640;                  // 2.5 LSB each side of the overlap's middle
    localparam int EDGE = 512;                  // thresholds stay 2 LSB inside 0..63

    logic [8:0]  cnt;
    logic        hi, lo, ok_off;
    // Registered widths from the ranges: the offset in use 256 .. 38,911 (offset < 2^15, |1.5 oc|
    // <= 6,144), |oc| <= 4,096, thresholds within 512 .. 15,616, 6 Kp < 24,576 (Q8.8)
    logic signed [16:0] inew;
    logic [15:0]        off_eff;
    logic signed [13:0] oc;                      // learned correction, Q8.8
    logic               settled;                 // the window's end
    logic [9:0]  sc;                             // settling count (0: none)
    logic [13:0] i_exp;                          // the hop's I
    logic        up;                             // the hop was coarse + 1
    logic signed [16:0] miss, oc_new;
    logic [13:0]        hi_t, lo_t;              // hop thresholds, Q8.8
    logic [14:0]        pstep;                   // 6 Kp (Q8.8)
    logic signed [13:0] oc_nxt;
    logic signed [16:0] off_n;
    logic [14:0]        pstep_n;                 // the next cycle's oc, offset in use, 6 Kp
    logic signed [17:0] hi_n, lo_n;              // and thresholds

    assign hi     = integ > hi_t;
    assign lo     = integ < lo_t;
    assign ok_off = !offset[15] && (offset != 16'd0);
    assign settling = (sc != '0);

    // The offset in use, the thresholds and 6 Kp depend only on registers that change
    // seldom (the row's offset and Kp, the learned oc), so they are formed a cycle ahead and
    // registered. In the loop's path they were two adders and two clamps in front of the
    // hop's I, the filter's load and the fine code (the flow's synthesis of 2026-12-21,
    // development session, at the slow corner). They are then a cycle late. The offset and Kp
    // change at a row's load (clr, with the tracker off), at a re-search's store or by a bus
    // write, and oc at a settling window's end, while the count of cycles in the outer range
    // is held at 0; a hop needs 256 such cycles, so a late value can move that count by one
    // cycle at most.
    always_comb begin
        oc_nxt = clr ? 14'sd0 : ((!hop && settled) ? oc_new[13:0] : oc);   // |oc_new| <= 4,096
        // the offset in use: measured + learned, kept at 1 LSB or more
        off_n = $signed({2'b0, offset[14:0]}) + 17'(oc) + 17'(oc >>> 1);  // offset + 1.5 oc
        if (off_n < 17'sd256) off_n = 17'sd256;
        // thresholds: the outer 15 % while the bands overlap by more than the inner range;
        // with a wider offset, the middle of the overlap +- HYS, so that a hop lands inside
        // the other threshold and does not hop straight back
        hi_n = 18'(MID + HYS) + 18'(off_n >>> 1);
        lo_n = 18'(MID - HYS) - 18'(off_n >>> 1);
        if (hi_n < 18'(HIGH))         hi_n = 18'(HIGH);
        if (hi_n > 18'(16128 - EDGE)) hi_n = 18'(16128 - EDGE);
        if (lo_n > 18'(LOW))          lo_n = 18'(LOW);
        if (lo_n < 18'(EDGE))         lo_n = 18'(EDGE);
        pstep_n = 15'((20'(kp) * 20'd6) >> 4);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            off_eff <= 16'd256; hi_t <= 14'(HIGH); lo_t <= 14'(LOW); pstep <= '0;
        end else begin
            off_eff <= off_n[15:0]; hi_t <= hi_n[13:0]; lo_t <= lo_n[13:0]; pstep <= pstep_n;
        end
    end

    // One adder and one clamp form the hop's I (I -+ the offset in use) and the pull's I (I -+
    // 6 Kp): a hop comes only outside a settling window and a pull only inside one, so the
    // step and its sign are chosen by `settling` (a register) and hop_i = pull_i.
    logic [15:0] istep;
    logic        idown;
    logic [13:0] i_new;
    always_comb begin
        istep = settling ? {1'b0, pstep} : off_eff;
        idown = settling ? (e == 5'sd8) : hi;
        inew  = idown ? $signed({3'd0, integ}) - $signed({1'b0, istep})
                      : $signed({3'd0, integ}) + $signed({1'b0, istep});
        if (inew < 0)                 i_new = 14'd0;
        else if (inew > 17'sd16383)   i_new = 14'd16383;
        else                          i_new = inew[13:0];
    end
    assign hop_i  = i_new;
    assign pull_i = i_new;

    always_comb begin
        hop_coarse = hi ? coarse + 6'd1 : coarse - 6'd1;
        hop = en && ok_off && !settling && (cnt == 9'd255) &&
              ((hi && coarse != 6'd63) || (lo && coarse != 6'd0));
        // the miss at the window's end: settled I less the hop's I. Up hop (I - off): a lower
        // settled I means a larger true offset; down hop (I + off): a higher one does.
        miss   = $signed({3'd0, integ}) - $signed({3'd0, i_exp});
        oc_new = up ? (17'(oc) - miss) : (17'(oc) + miss);
        if (oc_new > 17'sd4096)       oc_new = 17'sd4096;     // |oc| <= 16 LSB
        else if (oc_new < -17'sd4096) oc_new = -17'sd4096;
        settled = en && (sc == 10'(SETTLE));
        // pull-back: a hop that missed by more than the saturated proportional step (4 Kp 8)
        // holds the TDC saturated with the code near the new band's lock code, and loss of lock
        // comes after 8 such samples; each saturated sample in the first NWIN cycles after a
        // hop moves I by 6 Kp toward the error (Kp scales it to the loop's gain: the same
        // phase correction a sample at every ratio and corner)
        pull   = en && settling && (sc < 10'(NWIN)) && fresh && (e == 5'sd8 || e == -5'sd8);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt <= '0; sc <= '0;
        end else begin
            if (!en || hop || settling || !(hi || lo)) cnt <= '0;
            else if (cnt != 9'd255)                    cnt <= cnt + 9'd1;

            if (clr) begin
                sc <= '0;
            end else if (hop) begin
                sc <= 10'd1;
            end else if (settled) begin
                sc <= '0;
            end else if (settling && en) begin
                sc <= sc + 10'd1;                     // counts locked cycles only
            end
        end
    end

    // Held between writes, behind clock gates: the learned correction (written at a row's load
    // and at a settling window's end) and the hop's I and direction (written at the hop).
    logic oc_we, gclk_oc, gclk_hop;
    assign oc_we = clr || (!hop && settled);
    cg_icg u_goc  (.clk(clk), .en(oc_we), .se(!rst_n), .gclk(gclk_oc));
    cg_icg u_ghop (.clk(clk), .en(hop && !clr), .se(!rst_n), .gclk(gclk_hop));
    always_ff @(posedge gclk_oc or negedge rst_n) begin
        if (!rst_n) oc <= '0;
        else        oc <= oc_nxt;
    end
    always_ff @(posedge gclk_hop or negedge rst_n) begin
        if (!rst_n) begin
            i_exp <= '0; up <= 1'b0;
        end else begin
            i_exp <= hop_i; up <= hi;
        end
    end
endmodule
