// freq_monitor: the continuous frequency monitor (plan section 5, design review R3, R7).
// It judges every complete race window of race_counters once armed (after start-up, or after
// the first lock in a preset start): a divided count outside 2,043..2,053 (with its wrap bit,
// so a stopped divider reads 0, not 2,048) sets `flag` (the sticky fault in regs).
// Only a window that overlaps a commanded ratio change (`blank`, from the RATIO write up to the
// new lock, at most 2 us) is discarded, and so is the first window after arming (it began
// unarmed). A loss of lock never blanks a window (R3).
module freq_monitor (
    input  logic        clk,          // ckr
    input  logic        rst_n,
    input  logic        arm,
    input  logic        blank,
    input  logic        race_done,
    input  logic [11:0] race_count,
    output logic        flag,         // one-cycle pulse: a judged window was out of range
    output logic [15:0] moncnt        // [11:0] last judged count, [15:12] windows judged mod 16
);
    logic dirty;                      // the window in progress overlapped a blank or no arm
    logic judge;

    assign judge = race_done && arm && !dirty && !blank;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dirty  <= 1'b1;
            flag   <= 1'b0;
        end else begin
            flag <= 1'b0;
            if (race_done) dirty <= blank || !arm;
            else if (blank || !arm) dirty <= 1'b1;
            if (judge) flag <= (race_count < 12'd2043) || (race_count > 12'd2053);
        end
    end

    // the last judged count and the judged windows hold for a window (2,048 cycles) or more:
    // behind a clock gate opened by a judgement
    logic gclk_j;
    cg_icg u_gj (.clk(clk), .en(judge), .se(!rst_n), .gclk(gclk_j));
    always_ff @(posedge gclk_j or negedge rst_n) begin
        if (!rst_n) moncnt <= '0;
        else        moncnt <= {moncnt[15:12] + 4'd1, race_count};
    end
endmodule
