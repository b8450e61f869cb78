// kit_cells.v: the kit's cells that rtl/*.sv instantiates by hand, as blackboxes with their pins,
// for the generic Yosys read of the logic bench (rtl/tests/run.sh: read_verilog -lib this file,
// then read_slang rtl/*.sv). The flow reads the same cells from the kit's Liberty instead.
// ICGx1: the integrated clock gate (rtl/cg_icg.sv): GCLK = CLK and a latch, transparent while
// CLK is low, of ENA | SE.
(* blackbox *)
module ICGx1_ASAP7_75t_R (input CLK, input ENA, input SE, output GCLK);
endmodule
