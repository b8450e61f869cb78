// race_counters: the counter race of band search, gain normalization and the frequency monitor
// (plan sections 1, 4, 5; design review R3, R7).
//
// Divided count: a 12-bit counter on div_clk (11 bits plus the wrap bit of R7), kept in Gray
// code so that the ckr domain can take it through two flops (sync2 per bit) with at most one
// bit in flight: the sampled value is always the count at one instant, off by at most one.
// Reference count: 11 bits on ckr (the reference retimed: one ckr edge per reference cycle).
// A window is 2,048 ckr cycles; at its terminal count the divided count taken through the
// two flops is subtracted from the one taken at the window's start (modulo 4,096). Both reads
// go through the same two flops, so their latency cancels: the count is the number of divided
// edges in 2,048 reference cycles, within +-1 (1/2,048), and a stopped divider reads 0 (not
// 2,048: the wrap bit). `restart` begins a new window at once (a code change in calibration);
// otherwise windows follow each other with no gap (the monitor's continuous race).
module race_counters (
    input  logic        ckr,
    input  logic        rst_ckr_n,    // ckr-domain reset
    input  logic        div_clk,
    input  logic        rst_n,        // raw reset: div_clk is stopped (div_hold) when it releases
    input  logic        restart,      // ckr: start a new window at this edge
    output logic        done,         // ckr: one-cycle pulse, a window is complete
    output logic [11:0] count         // divided edges in that window, [11] = wrap bit
);
    // ---------------- div_clk domain: Gray counter ----------------
    logic [11:0] dbin, dgray;
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            dbin  <= '0;
            dgray <= '0;
        end else begin
            dbin  <= dbin + 12'd1;
            dgray <= (dbin + 12'd1) ^ ((dbin + 12'd1) >> 1);
        end
    end

    // ---------------- into ckr: two flops per bit, Gray to binary ----------------
    logic [11:0] g_s, d_now;
    for (genvar i = 0; i < 12; i++) begin : g_sync
        sync2 u_sync (.clk(ckr), .rst_n(rst_ckr_n), .d(dgray[i]), .q(g_s[i]));
    end
    for (genvar i = 0; i < 12; i++) begin : g_bin
        assign d_now[i] = ^g_s[11:i];
    end

    // ---------------- ckr domain: reference count and the window ----------------
    // The window's start read and its count hold for a window (2,048 cycles) or until a
    // restart: behind clock gates opened at a window's start and end.
    logic [10:0] rcnt;
    logic [11:0] d_start;
    logic        w_end, gclk_s, gclk_c;
    assign w_end = !restart && (rcnt == 11'd2047);
    cg_icg u_gs (.clk(ckr), .en(restart || w_end), .se(!rst_ckr_n), .gclk(gclk_s));
    cg_icg u_gc (.clk(ckr), .en(w_end), .se(!rst_ckr_n), .gclk(gclk_c));
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            rcnt <= '0;
            done <= 1'b0;
        end else begin
            done <= w_end;
            rcnt <= restart ? 11'd0 : rcnt + 11'd1;     // 2,047 + 1 wraps to 0
        end
    end
    always_ff @(posedge gclk_s or negedge rst_ckr_n) begin
        if (!rst_ckr_n) d_start <= '0;
        else            d_start <= d_now;
    end
    always_ff @(posedge gclk_c or negedge rst_ckr_n) begin
        if (!rst_ckr_n) count <= '0;
        else            count <= d_now - d_start;
    end
endmodule
