// div_ctrl: the divider's controls (plan section 2, DIV: N = 2P + S, P = 5..10, S = 0..1).
// div_p = N >> 1, div_s = N & 1, straight from the ratio register (regs keeps N in 10..20).
// div_hold is high while the loop is not running (reset, or run low) and falls on the ckr edge
// that sets run: it is one inverter after the run flop, which resets asynchronously, so the
// divider is held from the moment rst_n falls. The divider restarts on the release.
// Not built yet (plan section 5): loading P, S at the divider's terminal count and the
// realigning hold on a ratio change; a new N reaches div_p/div_s at the next ckr edge.
module div_ctrl (
    input  logic [4:0] ratio,
    input  logic       run,
    output logic [3:0] div_p,
    output logic       div_s,
    output logic       div_hold
);
    assign div_p    = ratio[4:1];
    assign div_s    = ratio[0];
    assign div_hold = ~run;
endmodule
