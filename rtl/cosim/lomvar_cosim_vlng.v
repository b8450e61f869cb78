// lomvar_cosim_vlng: the top that `ngspice vlnggen` compiles into the d_cosim library.
//
// Why it exists: ngspice 45's Verilator shim (verilator_shim.cpp) sets and reads port bits with
// `1 << bit` on an int, so a port wider than 32 bits is wrong (33..64 bits: shifts past 31) or
// does not compile (over 64 bits: Verilator's VlWide). The 41-bit vin and 93-bit vout of
// lomvar_cosim are therefore cut into words of at most 31 bits. All words are 17..31 bits wide,
// so the generated model declares them with one type (IData) in declaration order, and
// rtl/cosim/build.sh checks that order in the generated inputs.h / outputs.h.
//
// Node order: d_cosim numbers a port's bits from its MSB. The words hold the vector bits
// reversed, so node k of the d_cosim input list is vin[k] and node k of the output list is
// vout[k]: a deck lists the nodes in ascending order, vin[0] (ckr) first, vout[0] first.
module lomvar_cosim_vlng (
    input  wire [20:0] vi0,       // nodes 0..20  : vi0[20-j] = vin[j]
    input  wire [19:0] vi1,       // nodes 21..40 : vi1[19-j] = vin[21+j]
    output wire [30:0] vo0,       // nodes 0..30  : vo0[30-j] = vout[j]
    output wire [30:0] vo1,       // nodes 31..61 : vo1[30-j] = vout[31+j]
    output wire [30:0] vo2        // nodes 62..92 : vo2[30-j] = vout[62+j]
);
    wire [40:0] vin;
    wire [92:0] vout;

    genvar j;
    generate
        for (j = 0; j <= 20; j = j + 1) begin : g_vi0
            assign vin[j] = vi0[20 - j];
        end
        for (j = 0; j <= 19; j = j + 1) begin : g_vi1
            assign vin[21 + j] = vi1[19 - j];
        end
        for (j = 0; j <= 30; j = j + 1) begin : g_vo
            assign vo0[30 - j] = vout[j];
            assign vo1[30 - j] = vout[31 + j];
            assign vo2[30 - j] = vout[62 + j];
        end
    endgenerate

    lomvar_cosim u_cosim (.vin(vin), .vout(vout));
endmodule
