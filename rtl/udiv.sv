// udiv: unsigned restoring divider, one quotient bit a ckr cycle (32 cycles), for the few
// divisions of gain normalization and of the ratio change's drift correction. Division by zero
// gives all ones. `done` pulses when `quo` is valid; `quo` then holds until the next start.
module udiv (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] num,
    input  logic [15:0] den,
    output logic        busy,
    output logic        done,
    output logic [31:0] quo
);
    /* verilator lint_off UNUSEDSIGNAL */
    logic [16:0] rem;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [16:0] r2;
    logic [15:0] d;
    logic [5:0]  cnt;

    assign r2 = {rem[15:0], quo[31]};   // rem < d < 2^16: its bit 16 is always 0 here

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rem  <= '0;
            quo  <= '0;
            d    <= '0;
            cnt  <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                rem  <= '0;
                quo  <= num;
                d    <= den;
                cnt  <= 6'd32;
                busy <= 1'b1;
            end else if (busy) begin
                if (r2 >= {1'b0, d}) begin
                    rem <= r2 - {1'b0, d};
                    quo <= {quo[30:0], 1'b1};
                end else begin
                    rem <= r2;
                    quo <= {quo[30:0], 1'b0};
                end
                cnt <= cnt - 6'd1;
                if (cnt == 6'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
