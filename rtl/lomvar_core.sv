// lomvar_core: Lomvar's loop logic (plan sections 1, 3-6; interface contract in rtl/README.md).
//
// Clock domains:
//   ckr     - the reference's falling edge retimed by the DCO; clocks the filter, lock,
//             calibration, sequencer, monitor and registers (timed at 2.5 ns, R12). One
//             negative-edge flop (div_ctrl) releases the divider's realigning hold.
//   ref     - the 250 MHz reference; clocks the reference-side watchdog (R7).
//   div_clk - the divided clock; flips the freshness toggle, counts the race's divided count
//             (Gray), clocks the watchdog that sees a stopped reference.
// rst_n is asynchronous, active low; ckr and ref release through sync2; the div_clk flops release
// while div_clk is stopped (div_hold is high from reset until run is set).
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

    // STATUS[11] shows div_hold as the ckr rising edge takes it: the hold's falling-edge flop
    // (div_ctrl) would otherwise reach reg_rdata in half a ckr cycle, under the read's 1,000 ps
    // budget (the flow's slow corner missed it by 23-29 ps in runs F-1 and F-2).
    logic div_hold_st;
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) div_hold_st <= 1'b1;
        else            div_hold_st <= div_hold;
    end

    // ---------------- registers ----------------
    logic        run, manual, cal, track_en, clr, f_sticky, armed;
    logic [4:0]  ratio;
    logic [3:0]  ti_row;
    logic [5:0]  ti_coarse, lv_coarse;
    logic [13:0] ti_fine, lv_fine;
    logic [15:0] ti_kp, ti_ki, ti_off, lv_kp, lv_ki, lv_off;
    logic        lv_load;
    logic        st_we, st_full, fw_we, tbl_bus;
    logic [3:0]  fw_row;
    logic [5:0]  fw_coarse;
    logic [13:0] fw_fine;
    logic [3:0]  st_row;
    logic [5:0]  st_coarse;
    logic [13:0] st_fine;
    logic [15:0] st_kp, st_ki, st_off, st_kc, st_g, st_tau;
    logic [10:0] band_fail;
    logic        calibrating, cal_done, chg_active, pull_in, mon_arm, lock_ok, err_band_set;
    logic        trk_settling;
    logic        mon_flag;
    logic [15:0] moncnt;
    logic [5:0]  code, code_nxt;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [21:0] integ;                   // Q6.16: its top 14 bits (Q6.8) are used outside the filter
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [4:0] e;
    logic        fresh, locked_r, lol_sat, lol_end;
    logic        flag_ckr, flag_div, flag_ref;
    logic [2:0]  wd_seen;
    // loop drive
    logic        closed, walk, walk_up, load, hold_req, div_run, lock_restart, arm_en;
    logic [13:0] preset, load_val;
    logic [15:0] kp, ki;
    logic [4:0]  div_n;
    logic        race_restart, race_done;
    logic [11:0] race_count;

    regs u_regs (
        .clk(ckr), .rst_n(rst_ckr_n),
        .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .run(run), .manual(manual), .cal(cal), .track_en(track_en), .clr(clr), .ratio(ratio),
        .ti_row(ti_row), .ti_coarse(ti_coarse), .ti_fine(ti_fine), .ti_kp(ti_kp),
        .ti_ki(ti_ki), .ti_off(ti_off), .lv_load(lv_load), .lv_coarse(lv_coarse),
        .lv_fine(lv_fine), .lv_kp(lv_kp), .lv_ki(lv_ki), .lv_off(lv_off),
        .tbl_bus(tbl_bus), .st_we(st_we), .st_row(st_row), .st_coarse(st_coarse), .st_fine(st_fine),
        .st_kp(st_kp), .st_ki(st_ki), .st_off(st_off), .st_kc(st_kc), .st_g(st_g),
        .st_tau(st_tau), .st_full(st_full),
        .fw_we(fw_we), .fw_row(fw_row), .fw_coarse(fw_coarse), .fw_fine(fw_fine),
        .band_fail(band_fail), .locked(locked), .fault(fault), .closed(closed && !walk),
        .armed(armed), .calibrating(calibrating), .cal_done(cal_done),
        .chg_active(chg_active), .div_hold(div_hold_st),
        .lol_sat(lol_sat), .lol_end(lol_end), .wd_seen(wd_seen), .mon_flag(mon_flag),
        .err_band_set(err_band_set), .moncnt(moncnt),
        .fine_code(code), .coarse_code(coarse), .integ(integ[21:8]), .e(e), .fresh(fresh),
        .f_sticky(f_sticky)
    );

    // KS = 11: band search's fine code. A lock code lands in KS .. KS + 63/r (r = the fine
    // range in coarse units): 11..53 at r = 1.5 (ss-like), 11..46 at r = 1.8 (tt), inside the
    // tracker's inner range 9.45..53.55, so no row starts in the hop zone (with KS = 14 an
    // ss-like row locked at 54.5, the C++ model's finding).
    sequencer #(.KS(11), .ARM_CYCLES(500)) u_sequencer (
        .clk(ckr), .rst_n(rst_ckr_n),
        .run(run), .manual(manual), .cal(cal), .track_en(track_en), .ratio(ratio),
        .ti_row(ti_row), .ti_coarse(ti_coarse), .ti_fine(ti_fine), .ti_kp(ti_kp),
        .ti_ki(ti_ki), .ti_off(ti_off), .lv_load(lv_load), .lv_coarse(lv_coarse),
        .lv_fine(lv_fine), .lv_kp(lv_kp), .lv_ki(lv_ki), .lv_off(lv_off),
        .tbl_bus(tbl_bus), .st_we(st_we), .st_row(st_row), .st_coarse(st_coarse), .st_fine(st_fine),
        .st_kp(st_kp), .st_ki(st_ki), .st_off(st_off), .st_kc(st_kc), .st_g(st_g),
        .st_tau(st_tau), .st_full(st_full), .band_fail(band_fail),
        .fw_we(fw_we), .fw_row(fw_row), .fw_coarse(fw_coarse), .fw_fine(fw_fine),
        .wd_any(|wd_seen),
        .integ(integ[21:8]), .e(e), .fresh(fresh), .lock_int(locked_r),
        .race_done(race_done), .race_count(race_count), .race_restart(race_restart),
        .closed(closed), .walk(walk), .walk_up(walk_up), .preset(preset), .load(load),
        .load_val(load_val), .coarse(coarse), .kp(kp), .ki(ki),
        .div_n(div_n), .hold_req(hold_req), .div_run(div_run),
        .lock_restart(lock_restart), .arm_en(arm_en), .calibrating(calibrating),
        .cal_done(cal_done), .chg_active(chg_active), .pull_in(pull_in), .mon_arm(mon_arm),
        .lock_ok(lock_ok),
        .settling(trk_settling),
        .err_band_set(err_band_set)
    );

    div_ctrl u_div_ctrl (.clk(ckr), .rst_n(rst_ckr_n), .div_n(div_n), .run(div_run),
                         .hold_req(hold_req), .div_p(div_p), .div_s(div_s),
                         .div_hold(div_hold));

    // ---------------- loop ----------------
    tdc_decode u_tdc_decode (.ckr(ckr), .rst_n(rst_ckr_n), .tdc_q(tdc_q), .div_tog(div_tog),
                             .e(e), .fresh(fresh));

    pi_filter #(.FB(16)) u_pi_filter (
        .clk(ckr), .rst_n(rst_ckr_n), .closed(closed), .walk(walk), .walk_up(walk_up),
        .sat_fast(!locked_r || trk_settling),
        .pull_in(pull_in), .preset(preset), .load(load), .load_val(load_val), .kp(kp), .ki(ki),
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

    // ---------------- lock ----------------
    lock_detect #(.ARM_CYCLES(500)) u_lock_detect (
        .clk(ckr), .rst_n(rst_ckr_n), .closed(closed && !walk), .restart(lock_restart),
        .kill(|wd_seen), .arm_en(arm_en), .e(e), .fresh(fresh), .code(code), .locked(locked_r),
        .armed(armed), .lol_sat(lol_sat), .lol_end(lol_end)
    );

    // ---------------- race counters and the frequency monitor ----------------
    race_counters u_race (
        .ckr(ckr), .rst_ckr_n(rst_ckr_n), .div_clk(div_clk), .rst_n(rst_n),
        .restart(race_restart), .done(race_done), .count(race_count)
    );

    freq_monitor u_monitor (
        .clk(ckr), .rst_n(rst_ckr_n), .arm(mon_arm && run), .blank(chg_active),
        .race_done(race_done), .race_count(race_count), .flag(mon_flag), .moncnt(moncnt)
    );

    // ---------------- watchdogs ----------------
    // A held divider (run low, or its realigning hold) is not watched, nor one in calibration:
    // band search races the slowest bands, where N = 20 divides 1 GHz to about 50 MHz, below
    // the reference-side watchdog's 1/(MISS + 1) of the reference.
    logic wd_run;
    assign wd_run = ~div_hold & ~calibrating;

    watchdog #(.MISS(4)) u_watchdog (
        .ckr(ckr), .ref_clk(ref_clk), .div_clk(div_clk),
        .rst_ckr_n(rst_ckr_n), .rst_ref_n(rst_ref_n), .rst_n(rst_n), .div_hold(div_hold),
        .run(wd_run), .clr(clr), .div_tog(div_tog),
        .flag_ckr(flag_ckr), .flag_div(flag_div), .flag_ref(flag_ref), .seen(wd_seen)
    );

    // The watchdog flags act on the ports without ckr: a stopped ckr cannot clear `locked`.
    // They are sticky: after a watchdog fault `locked` stays low until the fault is cleared
    // and lock is found again. `locked` shows the lock detector only while the loop runs
    // closed at the programmed ratio (never during calibration, S3).
    assign locked = locked_r & lock_ok & ~(flag_ckr | flag_div | flag_ref);
    assign fault  = f_sticky | flag_ckr | flag_div | flag_ref;
endmodule
