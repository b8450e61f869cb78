// tracker: in-lock band hopping (plan section 5, design review R4).
// While enabled (loop running closed at the programmed ratio, internal lock held, CTRL.track_en),
// an integrator in the outer 15 % of the fine range (I < 9.45 or I > 53.55 fine LSB) for 256
// consecutive ckr cycles steps the coarse code by one and moves the integrator by the band
// offset of the running ratio: I too high (DCO too fast for its band: it needs more load) ->
// coarse + 1 (slower band), I - offset; I too low -> coarse - 1, I + offset. The new I is
// clamped to 0..63. No hop without a measured offset (> 0) or beyond coarse 0 / 63.
module tracker (
    input  logic        clk,          // ckr
    input  logic        rst_n,
    input  logic        en,
    input  logic [13:0] integ,        // Q6.8
    input  logic [5:0]  coarse,       // coarse code now
    input  logic [15:0] offset,       // Q8.8 signed, of the running ratio
    output logic        hop,          // one-cycle pulse: take hop_coarse and hop_i at this edge
    output logic [5:0]  hop_coarse,
    output logic [13:0] hop_i         // Q6.8
);
    localparam logic [13:0] LOW  = 14'd2419;    // 9.45 * 256
    localparam logic [13:0] HIGH = 14'd13708;   // 53.55 * 256

    logic [8:0] cnt;
    logic       hi, lo, ok_off;
    logic signed [16:0] inew;

    assign hi     = integ > HIGH;
    assign lo     = integ < LOW;
    assign ok_off = !offset[15] && (offset != 16'd0);

    always_comb begin
        hop_coarse = coarse;
        inew       = $signed({3'd0, integ});
        if (hi) begin
            hop_coarse = coarse + 6'd1;
            inew       = $signed({3'd0, integ}) - $signed({1'b0, offset});
        end else begin
            hop_coarse = coarse - 6'd1;
            inew       = $signed({3'd0, integ}) + $signed({1'b0, offset});
        end
        if (inew < 0)                 hop_i = 14'd0;
        else if (inew > 17'sd16383)   hop_i = 14'd16383;
        else                          hop_i = inew[13:0];
        hop = en && ok_off && (cnt == 9'd255) && ((hi && coarse != 6'd63) || (lo && coarse != 6'd0));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                     cnt <= '0;
        else if (!en || hop || !(hi || lo)) cnt <= '0;
        else if (cnt != 9'd255)         cnt <= cnt + 9'd1;
    end
endmodule
