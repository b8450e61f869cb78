// cg_icg_lat: the clock gate of a row field of the table (regs.sv): cg_icg with a second output
// for the field's latches. In the flow both outputs are the one GCLK of the kit's ICGx1 (a latch
// transparent while CLK is low holds ENA | SE; GCLK = CLK and the latched value).
//
// For Verilator (the logic bench, the loop model, d_cosim) the latches' copy, gclk_lat, is the
// same pulse updated with the flops (at both edges of clk) instead of from clk at once. Why: a
// latch opened by a gated clock computed from clk is evaluated before the flops of that edge, so
// it passes the write register's value from before the edge, and a flop on clk that reads the
// latch at that edge took that value (neither the row's old value nor its new one: a standalone
// test in the simulator, development session 2026-12-23). In the silicon the flop takes the old
// row (the gate's and the latch's delays). With gclk_lat the latch opens after the flops of the
// edge have sampled, and sees the write register's new value at once: readers at the edge take
// the old row, and the row holds the new value from the edge on. gclk (the same as cg_icg's)
// clocks the field's valid flop, which must see its edge with the other flops (at the reset's
// release edge the gates are still open and the reset still holds it).
module cg_icg_lat (
    input  logic clk,
    input  logic en,
    input  logic se,
    output logic gclk,        // for flops
    output logic gclk_lat     // for latches
);
`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_R u_icg (.CLK(clk), .ENA(en), .SE(se), .GCLK(gclk));
    assign gclk_lat = gclk;
`else
    // The enable latch is open while clk was low before this evaluation (clk_q, updated with the
    // flops): at the evaluation where clk rises it still passes en, so an enable that changes
    // with the edge (the C++ model sets reg_we and raises ckr in one evaluation) is taken as a
    // flop would take it, and gclk rises with clk, before the flops of that edge sample.
    logic en_l, clk_q;
    always @(posedge clk or negedge clk) clk_q <= clk;
    always_latch if (!clk_q) en_l = en | se;
    assign gclk = clk & en_l;
    always @(posedge clk or negedge clk) gclk_lat <= clk & en_l;
`endif
endmodule
