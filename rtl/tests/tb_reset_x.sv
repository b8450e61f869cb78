// tb_reset_x: the four-state reset test of lomvar_core (Icarus Verilog, iverilog -g2012; run by
// rtl/tests/run.sh as check reset_x). Not synthesisable.
//
// Nothing here sets a state element of the logic: every variable of the design starts unknown
// (x, Icarus's start for four-state variables), so what the reset does not set stays x until
// something known is written into it. The inputs are known from time 0: rst_n low, no write,
// address 0, TDC word 0.
//
// Clocks as on the chip: the 250 MHz reference rises at 1 ns and every 4 ns after; ckr rises
// 0.1 ns after the reference's falling edge (2.1 ns after its rising edge), high for 2 ns; the
// divided clock rises 0.2 ns after the reference (a locked divided edge), high for 2 ns. All three
// run from time 0. No clock edge falls on the reset's release at 20 ns.
//
// 8 ckr rising edges after the release, 1 ns after the last, it reads every output port and every
// register address (0x0..0xF, 0.05 ns apart, while ckr is high: no ckr edge in between) and counts
// those with any x or z bit. Each unknown one is printed as "unknown NAME: value"; the last line
// is "reset_x_outputs = N" (of 7 ports and 16 register reads).

`timescale 1ns / 1ps

module tb_reset_x;
    logic        ckr = 1'b0, div_clk = 1'b0, ref_r = 1'b0, rst_n = 1'b0;
    logic [15:0] tdc_q = '0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    wire  [15:0] reg_rdata;
    wire  [5:0]  coarse;
    wire  [62:0] fine_th;
    wire  [3:0]  div_p;
    wire         div_s, div_hold, locked, fault;

    lomvar_core dut (
        .ckr(ckr), .div_clk(div_clk), .\ref (ref_r), .rst_n(rst_n), .tdc_q(tdc_q),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine_th(fine_th), .div_p(div_p), .div_s(div_s), .div_hold(div_hold),
        .locked(locked), .fault(fault)
    );

    // ---------------- clocks ----------------
    initial begin
        #1;
        forever begin ref_r = 1'b1; #2; ref_r = 1'b0; #2; end
    end
    always @(negedge ref_r) begin #0.1; ckr = 1'b1; #2; ckr = 1'b0; end
    always @(posedge ref_r) begin #0.2; div_clk = 1'b1; #2; div_clk = 1'b0; end

    // ---------------- reset, then the reads ----------------
    localparam int NREG = 16;
    string reg_name [NREG] = '{"CTRL", "RATIO", "TSEL", "COARSE", "FINE", "KP", "KI", "OFFSET",
                               "MEAS", "STATUS", "FAULTS", "BANDFAIL", "MONCNT", "LIVE", "INTEG",
                               "E_RB"};
    int n_x = 0;

    task automatic judge(input string name, input string v, input bit unknown);
        if (unknown) begin
            n_x++;
            $display("unknown %s: %s", name, v);
        end
    endtask

    initial begin
        #20 rst_n = 1'b1;
        repeat (8) @(posedge ckr);
        #1;
        $display("reads from %0.2f ns: 7 ports, then %0d register addresses 0.05 ns apart",
                 $realtime, NREG);
        judge("coarse",   $sformatf("%b", coarse),   $isunknown(coarse));
        judge("fine_th",  $sformatf("%b", fine_th),  $isunknown(fine_th));
        judge("div_p",    $sformatf("%b", div_p),    $isunknown(div_p));
        judge("div_s",    $sformatf("%b", div_s),    $isunknown(div_s));
        judge("div_hold", $sformatf("%b", div_hold), $isunknown(div_hold));
        judge("locked",   $sformatf("%b", locked),   $isunknown(locked));
        judge("fault",    $sformatf("%b", fault),    $isunknown(fault));
        for (int a = 0; a < NREG; a++) begin
            reg_addr = 4'(a);
            #0.05;
            judge($sformatf("reg_rdata[0x%h %s]", a[3:0], reg_name[a]), $sformatf("%b", reg_rdata),
                  $isunknown(reg_rdata));
        end
        $display("reset_x_outputs = %0d", n_x);
        $finish;
    end
endmodule
