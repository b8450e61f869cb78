// tdc_decode: the TDC's 16 sampled bits to a signed phase error e, and its freshness.
//
// Decode (design review R2, plan section 3):
//   q0 = 1 : the divided edge (stop) came in the reference's rising window; the line is a
//            thermometer, e = ones - 8, counting ones so that a bubble costs at most one LSB.
//            Range -7..+8; e > 0 means a late divided edge.
//   q0 = 0 : the stop came before the reference rose or while it was low (falling window):
//            e = -8, whatever the other bits read.
//
// Freshness: the div_clk domain flips `div_tog` on every divided rising edge. At ckr edge k this
// block takes tdc_q and div_tog into flops together; the sample of edge k is fresh when div_tog
// changed between ckr edges k-1 and k (one divided edge in that reference cycle).
// Latency: e and fresh of the sample taken at ckr edge k are valid from edge k to edge k+1, and
// the filter and the lock detector take them at edge k+1, so the fine code answers a divided
// edge 1.5 reference cycles after it (ckr rises ~0.5 cycle after the reference), as the plan
// counts. The toggle flop sees the asynchronous div_tog once, like the TDC bits: it has the
// whole ckr cycle (timed at 2.5 ns) to settle before the next flops use it. A second
// synchronizer stage would cost one more cycle of loop delay. A divided edge that lands on a
// ckr edge is counted in exactly one of the two cycles (a toggle cannot be seen twice).
module tdc_decode (
    input  logic              ckr,
    input  logic              rst_n,      // ckr-domain reset (synchronized release)
    input  logic [15:0]       tdc_q,      // SA-flop outputs, settled ~2 ns before ckr rises
    input  logic              div_tog,    // div_clk-domain toggle, asynchronous to ckr
    output logic signed [4:0] e,          // -8..+8, of the sample taken at the last ckr edge
    output logic              fresh       // that sample followed a divided edge
);
    logic [15:0] q_r;
    logic        tog_r, tog_d;
    logic [4:0]  ones;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            q_r   <= '0;
            tog_r <= 1'b0;
            tog_d <= 1'b0;
        end else begin
            q_r   <= tdc_q;
            tog_r <= div_tog;
            tog_d <= tog_r;
        end
    end

    always_comb begin
        ones = '0;
        for (int i = 0; i < 16; i++) begin
            ones = ones + 5'(q_r[i]);
        end
        if (q_r[0]) e = $signed(ones) - 5'sd8;
        else        e = -5'sd8;
    end

    assign fresh = tog_r ^ tog_d;
endmodule
