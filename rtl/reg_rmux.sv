// reg_rmux: the bus read multiplexer of the register map (regs): the word at `addr`. Every word
// comes from registers, or from the table's bus read port indexed by TSEL, so only `addr` is late:
// it arrives 1,000 ps after ckr and rdata leaves 1,000 ps before the next edge (the interface's
// budgets in flow/constraint.sdc), a 500 ps window at the slow corner (design review R12).
// The address is decoded once into 16 selects, each word is gated by its select and the gated
// words are ORed: a decoder, one AND and a 16-input OR a bit. Synthesis keeps this module whole
// (keep_hierarchy), so it cannot merge the decode into the table's row multiplexers behind it:
// flattened, ABC's area mapping gave a 23-cell path from reg_addr that missed the window by
// 34.5 ps (run F-3). The words enter at their own widths and are laid out here, so the constant
// bits stay inside the module and cost no gate.
(* keep_hierarchy *)
module reg_rmux (
    input  logic [3:0]  addr,
    input  logic [4:0]  ctrl,       // 0x0 {track_en, cal, 0, manual, run}
    input  logic [4:0]  ratio,      // 0x1
    input  logic [7:0]  tsel,       // 0x2 {msel, tsel}
    input  logic [5:0]  coarse,     // 0x3 row TSEL's coarse code
    input  logic [13:0] fine,       // 0x4 row TSEL's fine code, Q6.8
    input  logic [12:0] kp,         // 0x5
    input  logic [15:0] ki,         // 0x6
    input  logic [14:0] off,        // 0x7
    input  logic [15:0] meas,       // 0x8 the MEAS word MSEL names
    input  logic [11:0] status,     // 0x9
    input  logic [11:0] faults,     // 0xA
    input  logic [10:0] band_fail,  // 0xB
    input  logic [15:0] moncnt,     // 0xC
    input  logic [5:0]  live_c,     // 0xD coarse
    input  logic [5:0]  live_f,     //     fine
    input  logic [13:0] integ,      // 0xE
    input  logic [15:0] e_rb,       // 0xF
    output logic [15:0] rdata
);
    logic [15:0][15:0] word;
    logic [15:0]       sel;
    always_comb begin
        word[4'h0] = 16'(ctrl);
        word[4'h1] = 16'(ratio);
        word[4'h2] = 16'(tsel);
        word[4'h3] = 16'(coarse);
        word[4'h4] = {fine[7:0], 2'd0, fine[13:8]};
        word[4'h5] = 16'(kp);
        word[4'h6] = ki;
        word[4'h7] = 16'(off);
        word[4'h8] = meas;
        word[4'h9] = 16'(status);
        word[4'hA] = 16'(faults);
        word[4'hB] = 16'(band_fail);
        word[4'hC] = moncnt;
        word[4'hD] = {2'd0, live_c, 2'd0, live_f};
        word[4'hE] = 16'(integ);
        word[4'hF] = e_rb;
        for (int k = 0; k < 16; k++) sel[k] = (addr == 4'(k));
        rdata = '0;
        for (int k = 0; k < 16; k++) rdata |= word[k] & {16{sel[k]}};
    end
endmodule
