// pi_filter: the loop's proportional-integral filter and the first-order sigma-delta that
// dithers its fraction onto the integer fine code.
//
// Sign chain (design review R1): e > 0 is a late divided edge; a higher fine code slows the DCO;
// so the filter subtracts and a late edge lowers the code:
//     y = I - Kp_eff * e          (I before this sample's update)
//     I <- clamp(I - Ki * e, 0, 63)
// Kp_eff = 4 * Kp while |e| = 8 (TDC saturated, R6), Kp inside the span. While the loop is in
// lock (sat_fast low) the boost starts at the fourth fresh saturated sample of one sign in a
// row; while it pulls in (not locked) or settles after a tracking hop (sat_fast high), at the
// first. Only fresh samples move the filter: a stale one counts as e = 0 (y = I, I kept) and
// neither ends nor lengthens a run.
// Why not from the first in lock: at N = 10, ff, a 20 ps reference modulation at 25 MHz drove
// the locked loop into a limit cycle at fref / 10 with the TDC saturated half the time (runs of
// three +8, then three -8): each boosted run stepped the phase by about 14 TDC LSB against a
// span of 8, so it overshot into the next (the model's bandwidth task read +5.5 dB there;
// docs/failures.md, 74). A pull-in after a ratio change, and a hop's miss, keep the boost from
// the first sample: delayed there too, the 100 C ramp lost lock 1 to 3 times a corner.
// Pull-in after a commanded ratio change (pull_in, from the sequencer: the change still unlocked
// 80 ckr cycles after it, until the first lock or 2 us): a saturated sample moves I by 16 Ki 8
// instead of Ki 8. A row that starts more than the saturated proportional step (4 Kp 8) off its
// lock code slips cycles, the TDC's sign alternates and I crawled at about a third of Ki 8 a
// cycle: after the 100 C ramp at ff, rows 10-14 started 8-28 LSB off (the follower's slow-drift
// weights carry row 10 2.64 times N = 20's drift where the ff table's ring moves it 2.2-2.3
// times), 20 -> 10 moved I 10 of its 28 LSB in the 500 cycles before the re-search, and the pair
// timed out. 16 Ki 8 is 0.55-1.6 fine LSB a sample over the six corner tables' rows (Ki scales it
// to the loop's gain, as 6 Kp scales the tracker's pull after a hop); only saturated samples take
// it, so the linear loop (bandwidth, peaking, jitter) is unchanged, and it ends at the first lock.
// Applied from the change's load on, it slowed the relocks from good rows (the first samples'
// phase error kicked I by up to 1.6 LSB each: 176 -> 328 ns at tt), hence the 80 cycles, past
// which no relock from a good row runs (20-60 cycles). Design failures: relock after the 100 C
// ramp at ff.
//
// Conditional integration (design review Q12): while the loop pulls in or settles after a hop
// (sat_fast) and no commanded change's pull-in runs, a saturated sample leaves I as it is, for at
// most HOLD such samples until the next lock. A pull-in from the preset crosses the phase's zero
// with the TDC saturated: had I taken Ki 8 on each of those samples, it would hold that bias past
// the crossing, the overshoot saturated the TDC the other way, and the error stayed at +2..+3 LSB
// for about 50 ns (docs/failures.md, 110 and 112). The proportional 4 Kp 8 does the pulling; I
// moves only on the unsaturated samples near the crossing, where the linear loop is. HOLD bounds
// it: a start further off than 4 Kp 8 pulls (its phase slips, the TDC's sign alternates) gets I
// back after 32 saturated samples. In lock (sat_fast low) and in a change's pull-in (pull_in, which
// takes 16 Ki instead) nothing changes.
//
// Fixed point: I and y carry FB = 16 fractional bits (R9 asks for >= 14). Kp is Q4.12
// (0 .. 15.9998 fine LSB per TDC LSB, step 2.4e-4); Ki is Q0.16 (0 .. 0.99998, step 1.5e-5).
//
// Sigma-delta (R8), every ckr cycle while the loop is closed, error feedback on the fraction:
//     s = acc + frac(y);  carry = s >= 1;  acc <- s - carry
//     code = clamp(floor(y) + carry, 0, 63)
// The carry's mean equals frac(y); over M cycles the mean is within 1/M of it (acc stays in [0,1)).
//
// Loop open (closed = 0, walk = 0: not running, manual, band search, count races):
//     code = floor(preset), I = preset (Q6.8 with 8 zero bits below), acc = 0.
// Walk (gain normalization, R9): I frozen, y = I + 2 (walk_up) or I - 2, dithered as above, so
//     the DCO runs exactly 2 fine LSB (in the mean) off its lock frequency.
// Load (closed): I <- load_val at this edge (tracking hop, plan section 5), and this edge's code
//     is already formed from load_val, so the fine code moves at the same edge as the coarse code.
module pi_filter #(
    parameter int FB = 16,                // fractional bits of I and y (>= 14)
    parameter int HOLD = 32               // saturated samples that may leave I as it is, a pull-in
) (
    input  logic              clk,        // ckr
    input  logic              rst_n,
    input  logic              closed,     // loop closed
    input  logic              walk,       // timed walk: I frozen, y = I +- 2 (closed ignored)
    input  logic              walk_up,    // walk direction: 1 = I + 2 (slower DCO)
    input  logic              sat_fast,   // 4 Kp from the first saturated sample (see above)
    input  logic              pull_in,    // a commanded change's pull-in: 16 Ki while saturated
    input  logic [13:0]       preset,     // Q6.8 fine code, loaded while the loop is open
    input  logic              load,       // closed: I <- load_val at this edge
    input  logic [13:0]       load_val,   // Q6.8
    input  logic [15:0]       kp,         // Q4.12
    input  logic [15:0]       ki,         // Q0.16
    input  logic signed [4:0] e,
    input  logic              fresh,
    output logic [5:0]        code_nxt,   // code taken at the next clk edge
    output logic [5:0]        code,       // code now at the DCO
    output logic [FB+5:0]     integ       // I, Q6.FB, for readback
);
    // Products are formed on |e| and applied with e's sign. |e| = 8 is a shift (by 5 for
    // 4*Kp*8, by 3 for Ki*8, by 7 for 16*Ki*8); |e| <= 7 takes two 16x3 multipliers.
    localparam int W = FB + 11;           // y: |Kp_eff * e| < 2^9 LSB, plus I < 2^6, plus sign
    localparam logic signed [W-1:0] I_MAX = W'(63) <<< FB;

    logic [FB-1:0]        acc, acc_nxt;
    logic [3:0]           mag;
    logic                 neg;
    logic [20:0]          pprod;          // Kp_eff * |e|, Q9.12
    logic [22:0]          iprod;          // Ki_eff * |e|, Q7.16
    logic signed [W-1:0]  pterm, iterm, i_w, y, ya, i_sub, qint;
    logic [FB+5:0]        i_nxt;
    logic [1:0]           sat_run;        // fresh saturated samples of one sign in a row (to 3)
    logic                 sat_neg;        // their sign
    logic                 boost;
    logic                 hold;           // this sample leaves I as it is (Q12, above)
    logic [5:0]           held;           // saturated samples held since the last lock (to HOLD)

    always_comb begin
        neg    = e[4];
        mag    = fresh ? (neg ? 4'(-e) : 4'(e)) : 4'd0;   // a stale sample counts as e = 0
        // 4*Kp while saturated (R6), in lock from the fourth saturated sample of one sign: 4 Kp 8 = Kp << 5
        boost  = (mag == 4'd8) && (sat_fast || ((sat_run == 2'd3) && (neg == sat_neg)));
        pprod  = boost ? {kp, 5'd0} : ((mag == 4'd8) ? 21'(kp) << 3 : 21'(kp) * 21'(mag[2:0]));
        // 16 Ki while saturated in a change's pull-in (above): 16 Ki 8 = Ki << 7
        iprod  = (mag == 4'd8) ? (pull_in ? {ki, 7'd0} : {4'd0, ki, 3'd0})
                               : 23'(ki) * 23'(mag[2:0]);
        pterm  = W'(pprod) <<< (FB - 12);                  // Q.12 -> Q.FB
        iterm  = W'(iprod) <<< (FB - 16);                  // Q.16 -> Q.FB
        // a load (tracking hop) takes effect in this edge's code too, with the coarse step
        i_w    = load ? (W'(load_val) <<< (FB - 8)) : W'(integ);
        // e > 0 (late) subtracts, e < 0 (early) adds
        if (walk) y = walk_up ? i_w + (W'(2) <<< FB) : i_w - (W'(2) <<< FB);
        else      y = neg ? i_w + pterm : i_w - pterm;
        hold   = (mag == 4'd8) && sat_fast && !pull_in && (held < 6'(HOLD));
        if (hold)     i_sub = i_w;
        else          i_sub = neg ? i_w + iterm : i_w - iterm;
        if (i_sub < 0)          i_nxt = '0;
        else if (i_sub > I_MAX) i_nxt = (FB+6)'(I_MAX);
        else                    i_nxt = i_sub[FB+5:0];

        // floor(y) + carry = floor(y + acc) and frac(y) + acc's fraction = frac(y + acc), since
        // 0 <= acc < 1: one adder does the sigma-delta (the integer code and the new acc), off
        // the end of the loop path (a separate fraction sum and integer add were two in series).
        // acc is zero-extended into a signed sum: an unsigned operand would make the sum unsigned
        // and the shift logical, so a y below 0 read as above 63 and gave code 63
        // (docs/failures.md, 66).
        ya      = y + $signed(W'({1'b0, acc}));
        acc_nxt = ya[FB-1:0];
        qint    = ya >>> FB;
        if (!closed && !walk)   code_nxt = preset[13:8];
        else if (qint < 0)      code_nxt = 6'd0;
        else if (qint > 63)     code_nxt = 6'd63;
        else                    code_nxt = qint[5:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sat_run <= '0;
            sat_neg <= 1'b0;
        end else if (!closed || walk) begin
            sat_run <= '0;
        end else if (fresh) begin
            if (mag != 4'd8)                          sat_run <= '0;
            else if (sat_run == '0 || neg != sat_neg) sat_run <= 2'd1;
            else if (sat_run != 2'd3)                 sat_run <= sat_run + 2'd1;
            sat_neg <= neg;
        end
    end

    // held counts the held samples; it starts again at each lock and whenever the loop opens
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                           held <= '0;
        else if (!closed || walk || !sat_fast) held <= '0;
        else if (hold)                        held <= held + 6'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= '0;
            acc   <= '0;
            code  <= '0;
        end else if (!closed && !walk) begin
            integ <= {preset, {(FB-8){1'b0}}};
            acc   <= '0;
            code  <= code_nxt;
        end else if (walk) begin
            acc   <= acc_nxt;                 // I frozen
            code  <= code_nxt;
        end else if (load) begin
            integ <= i_nxt;                   // from load_val (i_w above)
            acc   <= acc_nxt;
            code  <= code_nxt;
        end else begin
            integ <= i_nxt;
            acc   <= acc_nxt;
            code  <= code_nxt;
        end
    end
endmodule
