// cg_icg: a clock gate for a register group that holds between writes (Lomvar architecture,
// section 6; design review Q2). In the flow it is the kit's integrated clock gate ICGx1 (a latch
// transparent while CLK is low, GCLK = CLK and the latched ENA); the design configuration takes
// ICG off the flow's don't-use list (flow/config.mk). For Verilator, the logic bench, the loop
// model and d_cosim it is the same function written out: a latch open while clk is low, ANDed
// with clk. en is sampled up to the rising edge; gclk pulses high for that cycle's first half.
module cg_icg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_R u_icg (.CLK(clk), .ENA(en), .SE(1'b0), .GCLK(gclk));
`else
    logic en_l;
    always_latch if (!clk) en_l = en;
    assign gclk = clk & en_l;
`endif
endmodule
