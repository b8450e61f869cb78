// lomvar_cosim: lomvar_core behind one input vector and one output vector, for ngspice's
// d_cosim (vlnggen reorders a module's ports, so the deck sees vectors only). The map is fixed
// and written in rtl/README.md:
//   vin[0] ckr, [1] div_clk, [2] ref, [3] rst_n, [19:4] tdc_q, [20] reg_we, [24:21] reg_addr,
//   [40:25] reg_wdata
//   vout[15:0] reg_rdata, [21:16] coarse, [84:22] fine_th, [88:85] div_p, [89] div_s,
//   [90] div_hold, [91] locked, [92] fault
// ngspice 45's Verilator shim handles ports of at most 32 bits, so the library is built from
// rtl/cosim/lomvar_cosim_vlng.v, which cuts these vectors into words in the deck's node order.
module lomvar_cosim (
    input  logic [40:0] vin,
    output logic [92:0] vout
);
    lomvar_core u_core (
        .ckr      (vin[0]),
        .div_clk  (vin[1]),
        .\ref     (vin[2]),
        .rst_n    (vin[3]),
        .tdc_q    (vin[19:4]),
        .reg_we   (vin[20]),
        .reg_addr (vin[24:21]),
        .reg_wdata(vin[40:25]),
        .reg_rdata(vout[15:0]),
        .coarse   (vout[21:16]),
        .fine_th  (vout[84:22]),
        .div_p    (vout[88:85]),
        .div_s    (vout[89]),
        .div_hold (vout[90]),
        .locked   (vout[91]),
        .fault    (vout[92])
    );
endmodule
