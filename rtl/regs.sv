// regs: the register block, written synchronously to ckr (map in rtl/README.md).
//
// A write takes effect at the ckr edge where reg_we is high. Every write is idempotent, so a
// reg_we held for several ckr cycles is harmless: plain registers take the same value again,
// a clear repeats, and a ratio write counts as a change only when it differs from the present N.
// Reads are a combinational multiplex of reg_addr.
module regs (
    input  logic        clk,          // ckr
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // control outputs
    output logic        run,          // divider released; loop closed unless manual
    output logic        manual,       // codes held at the presets, loop open
    output logic        clr,          // one-cycle pulse: clear sticky faults and error bits
    output logic        ratio_chg,    // one-cycle pulse: N changed while running
    output logic [4:0]  ratio,        // N, 10..20
    output logic [5:0]  coarse_pre,
    output logic [5:0]  fine_pre,
    output logic [15:0] kp,           // Q4.12
    output logic [15:0] ki,           // Q0.16
    // status inputs
    input  logic        locked,       // the port's value
    input  logic        fault,        // the port's value
    input  logic        armed,
    input  logic        lol_sat,      // pulses from lock_detect
    input  logic        lol_end,
    input  logic [2:0]  wd_seen,      // {ref, div, ckr} missing, via sync2
    input  logic        div_hold,
    input  logic [5:0]  fine_code,
    input  logic [5:0]  coarse_code,
    input  logic [21:0] integ,        // Q6.16
    input  logic signed [4:0] e,
    input  logic        fresh,
    output logic        f_lock        // sticky lock-source faults, for the fault port
);
    localparam logic [3:0] A_CTRL = 4'h0, A_RATIO = 4'h1, A_COARSE = 4'h2, A_FINE = 4'h3,
                           A_KP = 4'h4, A_KI = 4'h5, A_STATUS = 4'h6, A_FINE_RB = 4'h7,
                           A_INT_FRAC = 4'h8, A_COARSE_RB = 4'h9, A_E_RB = 4'hA;

    logic        f_sat, f_end, err_ratio, err_addr;
    logic [4:0]  e_last;
    logic        fresh_last;
    logic [7:0]  fresh_cnt;
    logic        wr_ctrl, wr_ratio, ratio_ok;

    assign wr_ctrl  = we && (addr == A_CTRL);
    assign wr_ratio = we && (addr == A_RATIO);
    assign ratio_ok = (wdata >= 16'd10) && (wdata <= 16'd20);
    assign clr      = wr_ctrl && wdata[2];
    assign f_lock   = f_sat || f_end;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= 1'b0;
            manual     <= 1'b0;
            ratio      <= 5'd20;
            coarse_pre <= 6'd32;
            fine_pre   <= 6'd32;
            kp         <= 16'h0400;         // 0.25 fine LSB per TDC LSB
            ki         <= 16'h0800;         // 1/32
            ratio_chg  <= 1'b0;
            err_ratio  <= 1'b0;
            err_addr   <= 1'b0;
            f_sat      <= 1'b0;
            f_end      <= 1'b0;
            e_last     <= '0;
            fresh_last <= 1'b0;
            fresh_cnt  <= '0;
        end else begin
            ratio_chg <= 1'b0;
            if (we) begin
                case (addr)
                    A_CTRL:   begin run <= wdata[0]; manual <= wdata[1]; end
                    A_RATIO:  if (ratio_ok) ratio <= wdata[4:0];
                    A_COARSE: coarse_pre <= wdata[5:0];
                    A_FINE:   fine_pre   <= wdata[5:0];
                    A_KP:     kp         <= wdata;
                    A_KI:     ki         <= wdata;
                    default:  ;
                endcase
            end
            if (wr_ratio && ratio_ok && (wdata[4:0] != ratio) && run) ratio_chg <= 1'b1;

            // sticky bits: a set in the same cycle as a clear wins
            f_sat     <= lol_sat || (f_sat && !clr);
            f_end     <= lol_end || (f_end && !clr);
            err_ratio <= (wr_ratio && !ratio_ok) || (err_ratio && !clr);
            err_addr  <= (we && (addr > A_KI)) || (err_addr && !clr);

            fresh_last <= fresh;
            if (fresh) begin
                e_last    <= e;
                fresh_cnt <= fresh_cnt + 8'd1;
            end
        end
    end

    always_comb begin
        rdata = '0;
        case (addr)
            A_CTRL:      rdata = {14'd0, manual, run};
            A_RATIO:     rdata = {11'd0, ratio};
            A_COARSE:    rdata = {10'd0, coarse_pre};
            A_FINE:      rdata = {10'd0, fine_pre};
            A_KP:        rdata = kp;
            A_KI:        rdata = ki;
            A_STATUS:    rdata = {4'd0, div_hold, err_addr, err_ratio, wd_seen, f_end, f_sat,
                                  armed, run && !manual, fault, locked};
            A_FINE_RB:   rdata = {2'd0, integ[21:16], 2'd0, fine_code};
            A_INT_FRAC:  rdata = integ[15:0];
            A_COARSE_RB: rdata = {10'd0, coarse_code};
            A_E_RB:      rdata = {fresh_cnt, 2'd0, fresh_last, e_last};
            default:     rdata = '0;
        endcase
    end
endmodule
