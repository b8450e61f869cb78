// ICGx1_ASAP7_75t_R as a black box, for a read of rtl/*.sv without the kit's Liberty.
// cg_icg instantiates the kit's clock gate under SYNTHESIS, which read_slang always defines; a
// generic Yosys read (the logic bench's `yosys -p "read_slang rtl/*.sv; synth -top lomvar_core"`)
// has no Liberty, so the cell was an unknown module and elaboration failed (yosys_read at commit
// 1c4371b). Declared here with the cell's pins and no body, it stays one cell through generic
// synthesis. In the flow the Liberty is read first (as a black box and as a cell with its
// function); this empty declaration of the same pins leaves the kit's cell in the netlist.
// The logic bench, the loop model and d_cosim (all through Verilator) do not define SYNTHESIS:
// they see nothing here.
`ifdef SYNTHESIS
(* blackbox *)
module ICGx1_ASAP7_75t_R (
    input  logic CLK,
    input  logic ENA,
    input  logic SE,
    output logic GCLK
);
endmodule
`endif
