// lock_detect: lock and loss of lock (plan section 5, design review R6, R7).
//
// Lock: |e| <= 2 on 16 consecutive fresh samples (stale samples neither count nor break the run).
// Loss of lock, once armed: |e| = 8 on 8 consecutive fresh samples (lol_sat), or the fine code at
// an end (0 or 63) for 64 consecutive ckr cycles (lol_end). Either clears `locked` and pulses
// its output, which sets the sticky fault in regs; lock may then be found again.
// Arming (R6): after a loop start or a commanded ratio change (`restart`), loss of lock is
// disarmed until the first lock or ARM_CYCLES ckr cycles (2 us at 250 MHz), whichever is first.
// `kill` (a watchdog fault seen in the ckr domain) holds locked low and the lock count at zero.
// `arm_en` is low during calibration: its locks are internal (S3) and never a loss-of-lock fault.
module lock_detect #(
    parameter int ARM_CYCLES = 500        // 2 us of ckr at 250 MHz
) (
    input  logic              clk,        // ckr
    input  logic              rst_n,
    input  logic              closed,     // loop closed; open clears everything
    input  logic              restart,    // one-cycle pulse: commanded ratio change
    input  logic              kill,
    input  logic              arm_en,     // loss of lock may arm (the running loop, not calibration)
    input  logic signed [4:0] e,
    input  logic              fresh,
    input  logic [5:0]        code,       // fine code now at the DCO
    output logic              locked,
    output logic              armed,
    output logic              lol_sat,    // loss of lock now: regs sets its sticky bit at the
    output logic              lol_end     // same edge as `locked` falls
);
    logic [4:0] good_cnt;                 // 0..16
    logic [3:0] sat_cnt;                  // 0..8
    logic [6:0] end_cnt;                  // 0..64
    logic [8:0] arm_cnt;                  // 0..ARM_CYCLES
    logic       has_locked;
    logic       in_win, sat, at_end, good_hit, sat_hit, end_hit;

    assign lol_sat = sat_hit;
    assign lol_end = end_hit;

    always_comb begin
        in_win   = (e >= -5'sd2) && (e <= 5'sd2);
        sat      = (e == 5'sd8) || (e == -5'sd8);
        at_end   = (code == 6'd0) || (code == 6'd63);
        armed    = arm_en && (has_locked || (arm_cnt == 9'(ARM_CYCLES)));
        good_hit = fresh && in_win && (good_cnt == 5'd15);
        sat_hit  = armed && fresh && sat && (sat_cnt >= 4'd7);
        end_hit  = armed && at_end && (end_cnt >= 7'd63);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_cnt   <= '0;
            sat_cnt    <= '0;
            end_cnt    <= '0;
            arm_cnt    <= '0;
            has_locked <= 1'b0;
            locked     <= 1'b0;
        end else if (!closed || restart) begin
            good_cnt   <= '0;
            sat_cnt    <= '0;
            end_cnt    <= '0;
            arm_cnt    <= '0;
            has_locked <= 1'b0;
            locked     <= 1'b0;
        end else begin
            if (arm_cnt != 9'(ARM_CYCLES)) arm_cnt <= arm_cnt + 9'd1;

            // counts of consecutive fresh samples in the window, and saturated; a loss of
            // lock restarts them all, so lock needs 16 new good samples
            if (kill || sat_hit || end_hit) good_cnt <= '0;
            else if (fresh && in_win)   good_cnt <= (good_cnt == 5'd16) ? 5'd16 : good_cnt + 5'd1;
            else if (fresh)             good_cnt <= '0;

            if (sat_hit || end_hit)     sat_cnt  <= '0;
            else if (fresh && sat)      sat_cnt  <= (sat_cnt == 4'd8) ? 4'd8 : sat_cnt + 4'd1;
            else if (fresh)             sat_cnt  <= '0;

            if (sat_hit || end_hit)     end_cnt  <= '0;
            else if (at_end)            end_cnt  <= (end_cnt == 7'd64) ? 7'd64 : end_cnt + 7'd1;
            else                        end_cnt  <= '0;

            if (kill || sat_hit || end_hit) locked <= 1'b0;
            else if (good_hit)              locked <= 1'b1;

            if (!kill && good_hit)          has_locked <= 1'b1;
        end
    end
endmodule
