// sync2: two-flop synchronizer for one level signal into the clock domain of `clk`.
// Used for every level that crosses between the ckr, ref and div_clk domains, and (with d tied
// high, RST_VAL = 0) as the reset synchronizer of a domain: assertion is asynchronous, release
// comes two clock edges after rst_n rises.
module sync2 #(
    parameter bit RST_VAL = 1'b0      // value of both flops while rst_n is low
) (
    input  logic clk,
    input  logic rst_n,               // asynchronous, active low
    input  logic d,                   // asynchronous to clk
    output logic q
);
    logic s1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= RST_VAL;
            q  <= RST_VAL;
        end else begin
            s1 <= d;                  // may go metastable; has a whole clock cycle to settle
            q  <= s1;
        end
    end
endmodule
