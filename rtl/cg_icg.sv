// cg_icg: a clock gate for a register group that holds between writes (Lomvar architecture,
// section 6; design review Q2). In the flow it is the kit's integrated clock gate ICGx1 (a latch
// transparent while CLK is low holds ENA | SE; GCLK = CLK and the latched value); the design
// configuration takes ICG off the flow's don't-use list (flow/config.mk). For Verilator, the
// logic bench, the loop model and d_cosim it is the same function written out: a latch open while
// clk is low, ANDed with clk. en (or se) is sampled up to the rising edge; gclk pulses high for
// that cycle's first half. se is the cell's test enable; regs ties it to its reset (the gates
// pass the clock while the reset is held, see regs.sv).
// In Verilator, gclk is computed from clk and a latch that is closed while clk is high, so at a
// rising edge of clk the gated flops are triggered in the same evaluation as the flops on clk and
// take the values from before the edge (the logic bench checks this through the table's and the
// registers' latencies).
module cg_icg (
    input  logic clk,
    input  logic en,
    input  logic se,
    output logic gclk
);
`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_R u_icg (.CLK(clk), .ENA(en), .SE(se), .GCLK(gclk));
`else
    logic en_l;
    always_latch if (!clk) en_l = en | se;
    assign gclk = clk & en_l;
`endif
endmodule
