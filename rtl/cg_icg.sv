// cg_icg: a clock gate for a register group that holds between writes (Lomvar architecture,
// section 6; design review Q2). In the flow it is the kit's integrated clock gate ICGx1 (a latch
// transparent while CLK is low holds ENA | SE; GCLK = CLK and the latched value); the design
// configuration takes ICG off the flow's don't-use list (flow/config.mk). For Verilator, the
// logic bench, the loop model and d_cosim it is the same function written out: a latch open while
// clk is low, ANDed with clk. en (or se) is sampled up to the rising edge; gclk pulses high for
// that cycle's first half. se is the cell's test enable; regs ties it to its reset (the gates
// pass the clock while the reset is held, see regs.sv).
// In Verilator, gclk is computed from clk and the enable latch, so at a rising edge of clk the
// gated flops are triggered in the same evaluation as the flops on clk and take the values from
// before the edge (the logic bench checks this through the table's and the registers'
// latencies). The latch is open while clk was low before the evaluation (clk_q below), not while
// clk is low now: the C++ model raises ckr and sets reg_we in one evaluation, and a latch closed
// by the new clk lost every register write there (its calibration never started; development
// session 2026-12-23).
module cg_icg (
    input  logic clk,
    input  logic en,
    input  logic se,
    output logic gclk
);
`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_R u_icg (.CLK(clk), .ENA(en), .SE(se), .GCLK(gclk));
`else
    // The enable latch is open while clk was low before this evaluation (clk_q, updated with the
    // flops): at the evaluation where clk rises it still passes en, so an enable that changes
    // with the edge (the C++ model sets reg_we and raises ckr in one evaluation) is taken as a
    // flop would take it, and gclk rises with clk, before the flops of that edge sample.
    logic en_l, clk_q;
    always @(posedge clk or negedge clk) clk_q <= clk;
    always_latch if (!clk_q) en_l = en | se;
    assign gclk = clk & en_l;
`endif
endmodule
