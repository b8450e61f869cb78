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
// Preload (plan section 5, design review N2): from the edge that raises the hold to the first
// ckr rising edge after its release, div_p/div_s show N - PRE, so the divider's first period
// after the release is N - PRE and every later one N (P and S load at each terminal count; the
// first comes (N - PRE + 1) DCO cycles after the release, at least 2.8 ns at N * T = 4 ns, after
// that ckr edge at about 2 ns). PRE = 4 DCO cycles cancels the restart's lateness: in lock a
// DCO edge sits on the reference's rising edge, so ckr falls (the release) at the retiming flop's
// second DCO edge after the first one past the reference edge (2 + 1 cycles), and the divider's
// first edge comes N + 1 edges after the release (its latency, 1 at every corner). So the first
// divided edge at N' lands on its reference edge within the divider's and the retiming's delays
// (15-50 ps) and the DCO's frequency step, not 4 DCO cycles late (the model's divider and
// retiming tables: retime_fall_cycles 2, div_latency_cycles 1 at tt, ss and ff, both wire
// loads). N - PRE is 6 at N = 10: P = 3, S = 0.
module div_ctrl #(
    parameter int PRE = 4
) (
    input  logic       clk,        // ckr
    input  logic       rst_n,      // ckr-domain reset
    input  logic [4:0] div_n,
    input  logic       run,        // divider may run
    input  logic       hold_req,   // one-cycle pulse with a change of div_n
    output logic [3:0] div_p,
    output logic       div_s,
    output logic       div_hold
);
    logic hold_p, hold_n, pre;
    logic [4:0] n_eff;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_p <= 1'b0;
            pre    <= 1'b0;
        end else begin
            hold_p <= hold_req;
            // set with the hold, cleared at the first rising edge after its release
            if (hold_req)                pre <= 1'b1;
            else if (!hold_p && !hold_n) pre <= 1'b0;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) hold_n <= 1'b0;
        else        hold_n <= hold_p;
    end

    assign n_eff    = pre ? div_n - 5'(PRE) : div_n;
    assign div_p    = n_eff[4:1];
    assign div_s    = n_eff[0];
    assign div_hold = ~run | hold_p | hold_n;
endmodule
