// therm_dec: 6-bit binary fine code (0..63) to the DCO's 63-bit thermometer code.
// th[i] = 1 when code > i: code 0 switches no fine cell on, code 63 switches all 63 on
// (design review R1: a higher code adds load and lowers the DCO frequency). Combinational;
// lomvar_core registers its output so the fine bank sees one clean change per ckr cycle.
module therm_dec (
    input  logic [5:0]  code,
    output logic [62:0] th
);
    always_comb begin
        for (int i = 0; i < 63; i++) begin
            th[i] = (code > 6'(i));
        end
    end
endmodule
