// lomvar_core: Lomvar's loop logic, first cut (plan sections 1, 3, 5, 6).
//
// Clock domains:
//   ckr     - the reference's falling edge retimed by the DCO; clocks the filter, lock and
//             registers (timed at 2.5 ns, R12).
//   ref     - the 250 MHz reference; clocks the reference-side watchdog (R7).
//   div_clk - the divided clock; flips the freshness toggle and clocks the watchdog that sees a
//             stopped reference.
// rst_n is asynchronous, active low; ckr and ref release through sync2; the div_clk flops release
// while div_clk is stopped (div_hold is high from reset until run is set).
//
// Built: TDC decode, PI filter with sigma-delta, thermometer, lock and loss of lock, registers,
// divider control, watchdogs. Not built (plan sections 4-6): band search, gain normalization,
// tracking, the frequency monitor, the race counters and the start-up sequencer.
module lomvar_core (
    input  logic        ckr,
    input  logic        div_clk,
    input  logic        \ref ,        // 250 MHz reference ("ref" is an SV keyword: escaped)
    input  logic        rst_n,
    input  logic [15:0] tdc_q,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [5:0]  coarse,
    output logic [62:0] fine_th,
    output logic [3:0]  div_p,
    output logic        div_s,
    output logic        div_hold,
    output logic        locked,
    output logic        fault
);
    logic ref_clk;
    assign ref_clk = \ref ;

    // ---------------- resets ----------------
    logic rst_ckr_n, rst_ref_n;
    sync2 u_rst_ckr (.clk(ckr),     .rst_n(rst_n), .d(1'b1), .q(rst_ckr_n));
    sync2 u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

    // ---------------- div_clk domain: freshness toggle ----------------
    logic div_tog;
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) div_tog <= 1'b0;
        else        div_tog <= ~div_tog;
    end

    // ---------------- registers ----------------
    logic        run, manual, clr, ratio_chg, f_lock, armed, closed;
    logic [4:0]  ratio;
    logic [5:0]  coarse_pre, fine_pre, code, code_nxt;
    logic [15:0] kp, ki;
    logic [21:0] integ;
    logic signed [4:0] e;
    logic        fresh, locked_r, lol_sat, lol_end;
    logic        flag_ckr, flag_div, flag_ref;
    logic [2:0]  wd_seen;

    assign closed = run & ~manual;

    regs u_regs (
        .clk(ckr), .rst_n(rst_ckr_n),
        .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .run(run), .manual(manual), .clr(clr), .ratio_chg(ratio_chg), .ratio(ratio),
        .coarse_pre(coarse_pre), .fine_pre(fine_pre), .kp(kp), .ki(ki),
        .locked(locked), .fault(fault), .armed(armed), .lol_sat(lol_sat), .lol_end(lol_end),
        .wd_seen(wd_seen), .div_hold(div_hold), .fine_code(code), .coarse_code(coarse),
        .integ(integ), .e(e), .fresh(fresh), .f_lock(f_lock)
    );

    div_ctrl u_div_ctrl (.ratio(ratio), .run(run), .div_p(div_p), .div_s(div_s),
                         .div_hold(div_hold));

    // ---------------- loop ----------------
    tdc_decode u_tdc_decode (.ckr(ckr), .rst_n(rst_ckr_n), .tdc_q(tdc_q), .div_tog(div_tog),
                             .e(e), .fresh(fresh));

    pi_filter #(.FB(16)) u_pi_filter (
        .clk(ckr), .rst_n(rst_ckr_n), .closed(closed), .preset(fine_pre), .kp(kp), .ki(ki),
        .e(e), .fresh(fresh), .code_nxt(code_nxt), .code(code), .integ(integ)
    );

    // The thermometer is registered: the fine bank sees one clean change per ckr cycle,
    // at the same edge as the binary code.
    logic [62:0] th_nxt;
    therm_dec u_therm_dec (.code(code_nxt), .th(th_nxt));
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) fine_th <= '0;
        else            fine_th <= th_nxt;
    end

    // Coarse code: the preset register (band search is not built yet).
    assign coarse = coarse_pre;

    // ---------------- lock ----------------
    lock_detect #(.ARM_CYCLES(500)) u_lock_detect (
        .clk(ckr), .rst_n(rst_ckr_n), .closed(closed), .restart(ratio_chg), .kill(|wd_seen),
        .e(e), .fresh(fresh), .code(code), .locked(locked_r), .armed(armed),
        .lol_sat(lol_sat), .lol_end(lol_end)
    );

    // ---------------- watchdogs ----------------
    watchdog #(.MISS(4)) u_watchdog (
        .ckr(ckr), .ref_clk(ref_clk), .div_clk(div_clk),
        .rst_ckr_n(rst_ckr_n), .rst_ref_n(rst_ref_n), .rst_n(rst_n), .div_hold(div_hold),
        .run(run), .clr(clr), .div_tog(div_tog),
        .flag_ckr(flag_ckr), .flag_div(flag_div), .flag_ref(flag_ref), .seen(wd_seen)
    );

    // The watchdog flags act on the ports without ckr: a stopped ckr cannot clear `locked`.
    // They are sticky: after a watchdog fault `locked` stays low until the fault is cleared
    // and lock is found again.
    assign locked = locked_r & ~(flag_ckr | flag_div | flag_ref);
    assign fault  = f_lock | flag_ckr | flag_div | flag_ref;
endmodule
