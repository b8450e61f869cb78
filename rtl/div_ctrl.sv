// div_ctrl: the divider's controls (plan sections 2 and 5; DIV: N = 2P + S, P = 5..10, S = 0..1).
// div_p = N >> 1, div_s = N & 1 of the divider's ratio `div_n` (the sequencer's: RATIO while
// stopped, the ratio being calibrated or run otherwise).
// div_hold:
//   - high while the loop does not run (reset, run low, no usable band): one inverter after the
//     run flop, which resets asynchronously, so the divider is held from the moment rst_n falls,
//     and a preset start releases it at the ckr edge that sets run (as the first cut did);
//   - a realigning pulse when the sequencer changes div_n (ratio change, next calibration ratio):
//     hold_p rises at the ckr edge where div_p/div_s change, hold_n copies it on ckr's falling
//     edge, so the hold ends on ckr's falling edge, the reference's rising edge retimed by the
//     DCO (plan section 5). The divider restarts from there; its preload cancels its latency.
module div_ctrl (
    input  logic       clk,        // ckr
    input  logic       rst_n,      // ckr-domain reset
    input  logic [4:0] div_n,
    input  logic       run,        // divider may run
    input  logic       hold_req,   // one-cycle pulse with a change of div_n
    output logic [3:0] div_p,
    output logic       div_s,
    output logic       div_hold
);
    logic hold_p, hold_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hold_p <= 1'b0;
        else        hold_p <= hold_req;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) hold_n <= 1'b0;
        else        hold_n <= hold_p;
    end

    assign div_p    = div_n[4:1];
    assign div_s    = div_n[0];
    assign div_hold = ~run | hold_p | hold_n;
endmodule
