// tb_loop: lomvar_core in an event-level loop (Verilator --binary --timing). Not synthesisable.
// Built into one binary with tb_core (rtl/tests/run.sh); it runs with +loop, idles otherwise.
// Debug: +debug (each race of the first 3.2 ms, watchdog flags), +dbg_t0=T +dbg_t1=T (ns: e, code,
// integrator each cycle in a window), +hoptrace (40 cycles from each hop and divider restart).
// Each check prints "PASS <name>" or "FAIL <name>: <why>"; figures print as "name = number".
// No randomness: every stimulus is written out below.
//
// The loop around the logic, in ns:
//   reference  period Tref (4 ns; other values for the out-of-range cases), rising at t_rise.
//   DCO        f = f0 * drift * err * (1 + tdr (f0 / 5 GHz)^-0.32), f0 = F_TOP / (1 + (coarse +
//              u(fine)) / C0); drift is a supply-like step (every code alike), tdr a temperature
//              drift, shaped as the corner tables' 100 C ramp: the slower codes move more (the
//              ratio of the drifts of rows 10 and 20 is 2.4-3.0 there, not the 2 of a uniform
//              drift; model, tt/ss/ff tables); with
//              u(fine) = FR * (x + CURV * (x^2 - x)), x = fine / 63: a fine range of FR = 1.8
//              coarse units with a 15 % change of slope across it (tt-like numbers: 6.5 GHz at
//              code 0, about 0.95 GHz at code 63; K_fine about 10 MHz/LSB at 5 GHz).
//              `freeze` pins the DCO at the codes it had (the loop cannot remove an error).
//   divider    N = 2P + S DCO cycles a divided edge, the DCO's phase integrated exactly
//              between code changes (codes change only at ckr edges); no edges while div_hold
//              is high; after its release the first edge comes N + 1 DCO cycles later (the
//              transistor divider's latency of one cycle, with N as div_p/div_s show at the
//              release: the logic's preload shows N - 4 there, div_ctrl), later ones N with
//              the P and S at each divided edge.
//   ckr        the reference's falling edge retimed by 3 DCO cycles (falls 3 DCO cycles after
//              the reference rises).
//   TDC        16 stages of TAU = 7 ps; the stop at d = t_div - (nearest reference rise):
//              rising window (d >= -8 TAU, d < Tref/2): ones = clamp(floor(d / TAU) + 8, 0, 16)
//              as a thermometer; otherwise q = 0 (q0 = 0: e = -8); held between divided edges.
module tb_loop;
    logic        ckr = 0, div_clk = 0, ref_r = 0, rst_n = 0;
    logic [15:0] tdc_q = 16'h00FF;
    logic        reg_we = 0;
    logic [3:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0;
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

    // ---------------- the models' numbers ----------------
    real F_TOP = 6.5, C0 = 11.0, FR = 1.8, CURV = 0.15, TAU = 0.007;   // GHz, ns
    real Tref = 4.0;
    real drift = 1.0, err = 1.0, tdr = 0.0;
    bit  freeze = 0, ref_en = 1, div_stop = 0;
    int  fz_c = 0, fz_f = 0;

    // other corners' shapes for a manual run (the bench runs the tt-like numbers above):
    // +f_top=GHz +fr=coarse units +curv= +tau_ps=
    initial begin
        real v;
        if ($value$plusargs("f_top=%f", v)) F_TOP = v;
        if ($value$plusargs("fr=%f", v))    FR = v;
        if ($value$plusargs("curv=%f", v))  CURV = v;
        if ($value$plusargs("tau_ps=%f", v)) TAU = v / 1000.0;
    end

    function automatic real fdco(input int c, input int f);
        real x, u;
        x = real'(f) / 63.0;
        u = FR * (x + CURV * (x * x - x));
        return F_TOP / (1.0 + (real'(c) + u) / C0);
    endfunction

    // the DCO's frequency now from its frequency f0 at the nominal condition (header)
    function automatic real fnow(input real f0);
        return f0 * drift * err * (1.0 + tdr * $pow(f0 / 5.0, -0.32));
    endfunction

    function automatic real tdco_now();
        int c, f;
        c = freeze ? fz_c : int'(coarse);
        f = freeze ? fz_f : $countones(fine_th);
        return 1.0 / fnow(fdco(c, f));
    endfunction

    // ---------------- reference and ckr ----------------
    real t_rise = 0.0;
    initial if ($test$plusargs("loop")) begin
        #1;
        forever begin
            if (ref_en) begin
                ref_r = 1; t_rise = $realtime;
                #(Tref / 2.0);
                ref_r = 0;
                #(Tref / 2.0);
            end else begin
                #(Tref / 2.0);
            end
        end
    end
    always @(negedge ref_r) begin
        automatic real d = 3.0 * tdco_now();
        fork begin #(d); ckr = 1; end join_none
    end
    always @(posedge ref_r) begin
        automatic real d = 3.0 * tdco_now();
        fork begin #(d); ckr = 0; end join_none
    end

    // ---------------- DCO, divider, TDC ----------------
    real phi = 0.0, t_upd = 0.0, tcur = 1.0;
    int  gen = 0;
    bit  running = 0;
    longint n_div = 0;

    task automatic tdc_at(input real td);
        real d;
        int  k;
        d = td - t_rise;
        if (d > Tref / 2.0) d = d - Tref;
        if (d < -8.0 * TAU) tdc_q = 16'h0000;
        else begin
            k = $floor(d / TAU) + 8;
            if (k > 16) k = 16;
            if (k < 0) k = 0;
            tdc_q = 16'((32'd1 << k) - 1);
        end
    endtask

    int  n_cur = 20;                         // the count in progress: P and S load at each edge
    task automatic div_child(input int g);
        forever begin
            real td;
            int  n = n_cur;
            td = t_upd + (real'(n) - phi) * tcur;
            if (td < $realtime) td = $realtime;
            #(td - $realtime);
            if (g != gen || !running) return;
            if (div_stop) return;
            div_clk = 1;
            n_div++;
            phi = 0.0; t_upd = td;
            n_cur = 2 * int'(div_p) + int'(div_s);
            #0.03; tdc_at(td);
            #(0.5 * real'(n) * tcur - 0.03);
            div_clk = 0;
        end
    endtask

    task automatic dco_update();             // codes (or drift, err, freeze) changed now
        if (running) phi = phi + ($realtime - t_upd) / tcur;
        t_upd = $realtime;
        tcur  = tdco_now();
        gen++;
        if (running) fork div_child(gen); join_none
    endtask

    always @(posedge ckr) begin #0.02; dco_update(); end
    always @(posedge div_hold) begin
        if (running) phi = phi + ($realtime - t_upd) / tcur;
        running = 0; gen++;
    end
    always @(negedge div_hold) begin
        running = 1; phi = -1.0; t_upd = $realtime; tcur = tdco_now(); gen++;
        n_cur = 2 * int'(div_p) + int'(div_s);
        fork div_child(gen); join_none
    end

    // The first divided edge after each realigned release (ratio changes, calibration's next
    // ratio, re-searches): its distance from the nearest reference rising edge in DCO periods
    // (plan section 5: within half a DCO period); check first_edge_within_half_period.
    real fe_worst = 0.0;
    int  fe_count = 0;
    bit  fe_armed = 0, fe_on = 0;             // fe_on: the locked ratio changes below
    always @(negedge div_hold) fe_armed = fe_on;
    always @(posedge div_clk) if (fe_armed) begin
        real d, tr;
        fe_armed = 0;
        tr = $realtime - t_rise;
        if (tr > Tref / 2.0) tr = tr - Tref;
        d = (tr < 0.0 ? -tr : tr) / tdco_now();
        fe_count++;
        if (d > fe_worst) fe_worst = d;
    end

    // ---------------- host ----------------
    localparam logic [3:0] A_CTRL = 0, A_RATIO = 1, A_TSEL = 2, A_COARSE = 3, A_FINE = 4,
                           A_KP = 5, A_KI = 6, A_OFFSET = 7, A_MEAS = 8, A_STATUS = 9,
                           A_FAULTS = 10, A_BANDFAIL = 11, A_MONCNT = 12, A_LIVE = 13,
                           A_INTEG = 14, A_E_RB = 15;
    localparam logic [15:0] C_RUN = 16'h0001, C_MAN = 16'h0002, C_CLR = 16'h0004,
                            C_CAL = 16'h0008, C_TRK = 16'h0010;

    task automatic rdw(input logic [3:0] a, output logic [15:0] v);
        reg_addr = a; #0.01; v = reg_rdata;
    endtask

    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(posedge ckr); #0.3;
        reg_we = 1; reg_addr = a; reg_wdata = d;
        @(posedge ckr); #0.3;
        reg_we = 0;
    endtask

    task automatic cyc(input int n);
        repeat (n) @(posedge ckr);
        #0.5;
    endtask

    int n_pass = 0, n_fail = 0;
    task automatic check(input string name, input bit ok, input string why);
        if (ok) begin n_pass++; $display("PASS %s", name); end
        else    begin n_fail++; $display("FAIL %s: %s", name, why); end
    endtask

    task automatic reset_dut(input real tref);
        rst_n = 0; ref_en = 1; div_stop = 0; freeze = 0; err = 1.0; drift = 1.0; tdr = 0.0;
        Tref = tref;
        #(3.0 * tref); rst_n = 1;
        cyc(4);
    endtask

    // ---------------- observers ----------------
    int  s3_viol = 0;                       // `locked` high while calibrating
    always @(posedge ckr) if (dut.calibrating && locked) s3_viol++;

    // MEAS holds the last calibration's measured values (plan section 6): each ratio's G and tau
    // are taken from it as that ratio's calibration stores its row (the edge after st_we).
    real cap_g [11], cap_tau [11];
    int  cap_n [11];
    always @(negedge ckr) if (dut.st_we && dut.st_full) begin
        int r;
        r = int'(dut.st_row);
        @(posedge ckr); #0.05;
        cap_g[r]   = real'(dut.u_regs.m_g) / 4096.0;
        cap_tau[r] = real'(dut.u_regs.m_tau) / 256.0;
        cap_n[r]   = int'(dut.u_regs.m_n_full);
    end

    // design review P2: the first band-search race waits PWRUP_CYCLES ckr cycles after reset
    // (the regulator's precharged reference settling), though CTRL.run comes 4 cycles after it
    int  pu_cycles = 0, pu_first_bs = -1;
    always @(posedge ckr) if (rst_n) begin
        pu_cycles++;
        if (pu_first_bs < 0 && dut.u_sequencer.bs_start) pu_first_bs = pu_cycles;
    end

    int  mon_judged = 0, mon_flags = 0, races = 0;
    always @(posedge ckr) begin
        if (dut.race_done) races++;
        if (dut.u_monitor.judge) mon_judged++;
        if (dut.mon_flag) mon_flags++;
    end

    // +debug: every race of the first 2 ms with the sequencer's state
    bit dbg = 0;
    initial dbg = $test$plusargs("debug");
    always @(posedge ckr) if (dbg && dut.race_done && $realtime < 3.2e6)
        $display("  race at %.0f ns: count %0d coarse %0d fine %0d seq %0d div %0d%s",
                 $realtime, dut.race_count, coarse, $countones(fine_th), dut.u_sequencer.st,
                 2 * int'(div_p) + int'(div_s), div_hold ? " held" : "");

    always @(posedge dut.flag_ref) if (dbg) $display("  flag_ref at %.1f ns", $realtime);
    always @(posedge dut.flag_div) if (dbg) $display("  flag_div at %.1f ns", $realtime);
    always @(posedge dut.flag_ckr) if (dbg) $display("  flag_ckr at %.1f ns", $realtime);

    real dbg_t0 = 0, dbg_t1 = 0;
    initial begin
        if (!$value$plusargs("dbg_t0=%f", dbg_t0)) dbg_t0 = 0;
        if (!$value$plusargs("dbg_t1=%f", dbg_t1)) dbg_t1 = 0;
    end
    always @(posedge ckr) if ($realtime > dbg_t0 && $realtime < dbg_t1)
        $display("  t %.1f e %0d fresh %b code %0d I %.3f lock %b gn %0d", $realtime, dut.e, dut.fresh,
                 dut.code, real'(dut.integ) / 65536.0, dut.locked_r, dut.u_sequencer.u_gain_norm.st);

    int  hops = 0;
    real hop_t = -1.0e9;
    always @(posedge ckr) if (dut.u_sequencer.hop) begin
        hops++;
        if ($test$plusargs("hoptrace")) begin
            hop_t = $realtime;
            $display("  trace: hop at %.1f ns", $realtime);
        end
    end

    // +hoptrace: e, codes and integrator for 40 cycles from each tracking hop and ratio load
    always @(posedge ckr) begin
        if ($test$plusargs("hoptrace") && dut.hold_req) begin
            hop_t = $realtime;
            $display("  trace: divider restart at %.1f ns", $realtime);
        end
        if ($realtime - hop_t < 160.0)
            $display("  trace t %.1f e %0d fresh %b coarse %0d code %0d I %.3f lock %b", $realtime,
                     dut.e, dut.fresh, coarse, dut.code, real'(dut.integ) / 65536.0, dut.locked_r);
    end

    // wait for `locked` up to `limit` ns; returns the time taken, or -1
    task automatic wait_lock(input real limit, output real t);
        real t0;
        t0 = $realtime;
        t = -1.0;
        while ($realtime - t0 < limit) begin
            @(posedge ckr); #0.1;
            if (locked) begin t = $realtime - t0; return; end
        end
    endtask

    // the true loop gain of the model at a ratio and its locked codes: TDC LSB per fine LSB
    // per reference cycle, G = K_fine / (N fref^2 tau)
    function automatic real g_true(input int n, input int c, input real fine);
        int  f0;
        real kf;
        f0 = int'($floor(fine));
        kf = fnow(fdco(c, f0)) - fnow(fdco(c, f0 + 1));       // GHz per LSB
        return kf / (real'(n) * (1.0 / Tref) * (1.0 / Tref) * TAU);
    endfunction

    // a stored row's frequency error against N fref at the DCO now, in fine LSB
    function automatic real row_err_lsb(input int n, input int c, input real fine);
        int  f0;
        real w, f, kf;
        f0 = int'($floor(fine));
        if (f0 > 62) f0 = 62;
        if (f0 < 0)  f0 = 0;
        w  = fine - real'(f0);
        f  = fnow(fdco(c, f0)) * (1.0 - w) + fnow(fdco(c, f0 + 1)) * w;
        kf = fnow(fdco(c, f0)) - fnow(fdco(c, f0 + 1));
        return (f - real'(n) / Tref) / kf;
    endfunction

    // every row's coarse code (saved) and the worst row error; rows whose coarse code moved
    int  row_c [11];
    task automatic rows_save();
        logic [15:0] r;
        for (int i = 0; i < 11; i++) begin
            wr(A_TSEL, 16'(i + 10)); rdw(A_COARSE, r); row_c[i] = int'(r[5:0]);
        end
    endtask
    task automatic rows_check(output real worst, output int moved);
        logic [15:0] r;
        int  c;
        real fc, x;
        worst = 0.0; moved = 0;
        for (int i = 0; i < 11; i++) begin
            wr(A_TSEL, 16'(i + 10));
            rdw(A_COARSE, r); c = int'(r[5:0]);
            rdw(A_FINE, r); fc = real'(r[5:0]) + real'(r[15:8]) / 256.0;
            x = row_err_lsb(i + 10, c, fc);
            if (x < 0) x = -x;
            if (x > worst) worst = x;
            if (c != row_c[i]) moved++;
            $display("  row N %0d: coarse %0d (was %0d) fine %.2f, error %.2f LSB", i + 10, c,
                     row_c[i], fc, row_err_lsb(i + 10, c, fc));
        end
    endtask

    // wait (up to 500 us) until no re-search runs (STATUS[4] low)
    task automatic wait_no_search();
        logic [15:0] r;
        real t0;
        t0 = $realtime;
        do begin #1000; rdw(A_STATUS, r); end while (r[4] && $realtime - t0 < 500000.0);
    endtask

    // a DCO step at N = 20 the fine range cannot hold: lock is lost, the ratio is searched again
    // 2 us later (STATUS[4]), and the loop locks; returns the search's start after the step and
    // the lock after the step (ns, -1: none), and the cycles `locked` stayed high from 500 ns
    // after the step to the search
    task automatic step_and_research(input real dr, output real t_rs, output real t_lk,
                                     output int early);
        real t0;
        drift = dr; dco_update();
        t0 = $realtime; early = 0; t_rs = -1.0; t_lk = -1.0;
        while ($realtime - t0 < 20000.0) begin
            @(posedge ckr); #0.1;
            if (dut.calibrating) begin t_rs = $realtime - t0; break; end
            if (locked && $realtime - t0 > 500.0) early++;   // lock must be lost at once
        end
        wait_lock(1.0e6, t_lk);
        if (t_lk >= 0) t_lk = $realtime - t0;
    endtask

    // ---------------- the cases ----------------
    logic [15:0] v, v2, bfv;
    real         rw_err, t_rs, t_lk;
    int          rw_moved, early;
    real         t, worst_lock, g_err, g_worst, tau_err_worst;
    int          meas_bad = 0;
    int          ok, bad, k_worst, ffl, base_flags, n0;
    int          nlist [11] = '{10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20};
    int          pn [3] = '{10, 15, 20};          // preset starts from the calibrated rows
    real         worst_t;

    initial if ($test$plusargs("loop")) begin
        // ================= start-up with calibration, tt-like DCO =================
        reset_dut(4.0);
        wr(A_CTRL, C_RUN | C_CAL | C_TRK);
        // a RATIO write during calibration waits for its end
        #1000000;                            // 1 ms into the start-up
        rdw(A_STATUS, v);
        wr(A_RATIO, 16'd15);
        rdw(A_RATIO, v2);
        check("cal_write_during_cal", v[4] && v2 == 15, $sformatf("status %h ratio %0d", v, v2));
        // wait for the end of calibration
        t = $realtime;
        do begin #10000; rdw(A_STATUS, v); end while (!v[5] && $realtime - t < 6.0e6);
        $display("startup_ms = %.3f", ($realtime - 1.0) / 1.0e6);
        check("startup_done", v[5], $sformatf("status %h after %.0f ns", v, $realtime));
        rdw(A_BANDFAIL, v);
        check("startup_no_band_fail", v == 0, $sformatf("band_fail %h", v));
        $display("startup_first_search_cycles = %0d", pu_first_bs);
        check("startup_waits_regulator", pu_first_bs >= 1024,
              $sformatf("first band-search race %0d ckr cycles after reset (>= 1024, P2)", pu_first_bs));
        wait_lock(4000.0, t);
        check("cal_write_taken_at_end", t >= 0 && div_p == 7 && div_s == 1,
              $sformatf("lock after %.0f ns, p %0d s %b", t, div_p, div_s));
        check("s3_locked_low_in_cal", s3_viol == 0, $sformatf("%0d cycles locked while calibrating", s3_viol));

        // the calibrated table against the model
        g_worst = 0.0; tau_err_worst = 0.0; bad = 0;
        foreach (nlist[i]) begin
            int n, c; real fc, gm, gt, tm, kp, ki, off;
            n = nlist[i];
            wr(A_TSEL, 16'(n));
            rdw(A_COARSE, v); c = v;
            rdw(A_FINE, v); fc = real'(v[5:0]) + real'(v[15:8]) / 256.0;
            gm = cap_g[n - 10]; tm = cap_tau[n - 10];
            if (cap_n[n - 10] != n) meas_bad++;     // MEAS named another ratio
            rdw(A_KP, v); kp = real'(v) / 4096.0;
            rdw(A_KI, v); ki = real'(v) / 65536.0;
            rdw(A_OFFSET, v); off = real'($signed(v)) / 256.0;
            gt = g_true(n, c, fc);
            g_err = (gm / gt - 1.0) * 100.0;
            if (g_err < 0) g_err = -g_err;
            if (g_err > g_worst) g_worst = g_err;
            if ((tm / (TAU * 1000.0) - 1.0) * 100.0 > tau_err_worst) tau_err_worst = (tm / (TAU * 1000.0) - 1.0) * 100.0;
            if ((1.0 - tm / (TAU * 1000.0)) * 100.0 > tau_err_worst) tau_err_worst = (1.0 - tm / (TAU * 1000.0)) * 100.0;
            if (fc < 10.0 || fc > 54.0 || off < 20.0 || off > 50.0) bad++;
            $display("  row N %0d: coarse %0d fine %.2f G %.4f (model %.4f) tau %.2f ps Kp %.4f Ki %.5f offset %.2f",
                     n, c, fc, gm, gt, tm, kp, ki, off);
        end
        // over the bus, MEAS shows the last ratio calibrated (20): its ratio, G and tau
        wr(A_TSEL, 16'(20) | (16'd5 << 5)); rdw(A_MEAS, v); if (v != 20) meas_bad++;
        wr(A_TSEL, 16'(20) | (16'd1 << 5)); rdw(A_MEAS, v); if (real'(v) / 4096.0 != cap_g[10]) meas_bad++;
        wr(A_TSEL, 16'(20) | (16'd2 << 5)); rdw(A_MEAS, v); if (real'(v) / 256.0 != cap_tau[10]) meas_bad++;
        wr(A_TSEL, 16'(20));
        if (meas_bad != 0) $display("  MEAS: %0d readings named another ratio or differ from the stored values", meas_bad);
        $display("gain_g_error_max_pct = %.2f", g_worst);
        $display("gain_tau_error_max_pct = %.2f", tau_err_worst);
        check("gain_norm_g_within_10pct", g_worst <= 10.0 && meas_bad == 0, $sformatf("worst G error %.2f %%", g_worst));
        check("table_codes_in_range", bad == 0, $sformatf("%0d rows with fine outside 10..54 or offset outside 20..50", bad));

        // ================= locked running: ratio changes, tracking, monitor quiet =================
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        base_flags = mon_flags; n0 = mon_judged;
        // every ratio in turn, then some far pairs
        worst_lock = 0.0; bad = 0; fe_on = 1;
        begin
            static int seq [16] = '{10, 20, 11, 19, 12, 18, 13, 17, 14, 16, 15, 10, 14, 20, 12, 20};
            foreach (seq[i]) begin
                wr(A_RATIO, 16'(seq[i]));
                wait_lock(2000.0, t);
                if (t < 0 || (2 * int'(div_p) + int'(div_s)) != seq[i]) begin
                    bad++; $display("  ratio %0d: no lock (t %.0f)", seq[i], t);
                end else if (t > worst_lock) worst_lock = t;
                #20000;                      // 20 us locked at that ratio
                if (!locked) begin bad++; $display("  ratio %0d: lock lost", seq[i]); end
            end
        end
        fe_on = 0;
        $display("relock_worst_ns = %.1f", worst_lock);
        rdw(A_FAULTS, v);
        check("ratio_changes_all_lock", bad == 0 && v == 0, $sformatf("%0d failures, faults %h", bad, v));
        $display("first_edge_worst_cycles = %.3f", fe_worst);
        check("first_edge_within_half_period", fe_count == 16 && fe_worst <= 0.5,
              $sformatf("%0d first edges, worst %.3f DCO periods from the reference edge", fe_count, fe_worst));

        // tracking: the DCO drifts 10 % slow at N = 20 over 600 us as in a temperature ramp
        // (tdr, shaped), then back; band hops keep lock
        wr(A_RATIO, 16'd20); wait_lock(2000.0, t);
        rows_save();
        hops = 0; bad = 0;
        for (int i = 0; i < 600; i++) begin
            tdr = -0.10 * real'(i + 1) / 600.0;
            #1000;
            if (!locked) bad++;
        end
        rdw(A_LIVE, v);
        $display("  after the slow drift: coarse %0d fine %0d, %0d hops", v[13:8], v[5:0], hops);
        n0 = hops;
        // every stored row followed the drift of the running ratio, hopping with it (plan
        // section 5, tracking): its codes give N fref at the drifted DCO
        rows_check(rw_err, rw_moved);
        $display("rows_follow_error_max_lsb = %.2f", rw_err);
        check("rows_follow_drift_hops", rw_err <= 6.0 && rw_moved >= 1,
              $sformatf("worst row %.2f LSB off, %0d rows hopped", rw_err, rw_moved));
        // a ratio change after the drift: the stored codes follow it
        wr(A_RATIO, 16'd12); wait_lock(2000.0, t);
        if (t < 0) bad++;
        $display("  relock at 12 after the drift: %.0f ns", t);
        wr(A_RATIO, 16'd20); wait_lock(2000.0, t);
        if (t < 0) bad++;
        for (int i = 0; i < 600; i++) begin
            tdr = -0.10 + 0.10 * real'(i + 1) / 600.0;
            #1000;
            if (!locked) bad++;
        end
        rdw(A_FAULTS, v);
        $display("tracking_hops = %0d", hops);
        check("tracking_hops_hold_lock", bad == 0 && hops >= 2 && n0 >= 1 && v == 0,
              $sformatf("unlocked samples %0d, hops %0d (%0d down), faults %h", bad, hops, n0, v));

        // keep running, changing ratio every 100 us, until at least 200 races were judged
        begin
            int r = 0;
            while (mon_judged < 208) begin
                wr(A_RATIO, 16'((r % 3 == 0) ? 20 : (r % 3 == 1) ? 10 : 15));
                r++;
                #100000;
            end
        end
        ffl = mon_flags - base_flags;
        $display("monitor_races_judged = %0d", mon_judged);
        $display("monitor_false_flags = %0d", ffl);
        rdw(A_FAULTS, v);
        check("monitor_quiet_200_races", ffl == 0 && mon_judged >= 200 && !v[5],
              $sformatf("%0d flags over %0d judged races, faults %h", ffl, mon_judged, v));

        // ================= monitor detection: a 0.5 % error the loop cannot remove =================
        k_worst = 0; bad = 0;
        begin
            static real errs [4]  = '{1.005, 0.995, 1.005, 0.995};
            static int  ns   [4]  = '{20, 20, 10, 10};
            static int  offs [4]  = '{100, 1000, 1900, 2040};   // onset: ckr cycles after a window ends
            for (int j = 0; j < 8; j++) begin
                int r0, kk, jj;
                bit held;
                jj = j % 4;
                held = (j >= 4);               // 0: DCO pinned, 1: loop held (manual)
                wr(A_CTRL, C_RUN | C_TRK | C_CLR);
                wait_no_search();            // a pinned DCO loses lock: its ratio is searched again
                wr(A_RATIO, 16'(ns[jj])); wait_lock(2000.0, t);
                #20000;
                // onset offs cycles after a window's end
                @(posedge ckr iff dut.race_done);
                repeat (offs[jj]) @(posedge ckr);
                if (held) begin
                    wr(A_CTRL, C_RUN | C_TRK | C_MAN);
                end else begin
                    fz_c = coarse; fz_f = $countones(fine_th); freeze = 1;
                end
                err = errs[jj]; dco_update();
                r0 = races;
                t = $realtime;
                while (dut.u_regs.f_mon == 0 && $realtime - t < 40000.0) @(posedge ckr);
                kk = races - r0 - 1;         // the first window end after the onset is partial
                if (dut.u_regs.f_mon == 0) begin
                    bad++; kk = 99;
                end
                $display("  monitor case %0d (%s, err %.3f, N %0d, onset +%0d): complete races to the flag %0d",
                         j, held ? "loop held" : "DCO pinned", errs[jj], ns[jj], offs[jj], kk);
                if (kk > k_worst) k_worst = kk;
                freeze = 0; err = 1.0; dco_update();
                wr(A_CTRL, C_RUN | C_TRK | C_CLR);
            end
        end
        $display("monitor_detect_races = %0d", k_worst);
        check("monitor_detects_in_one_race", bad == 0 && k_worst <= 1,
              $sformatf("%0d cases unflagged, worst %0d races", bad, k_worst));

        // ================= the ratio searched again after 2 us unlocked =================
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        wait_no_search();
        wr(A_RATIO, 16'd20); wait_lock(2000.0, t); #20000;
        rdw(A_LIVE, v2);
        bad = 0;
        // 10 % slower at N = 20 (1.4 bands): the fine code saturates, lock is lost
        step_and_research(0.90, t_rs, t_lk, early);
        rdw(A_LIVE, v); rdw(A_BANDFAIL, bfv);
        $display("research_start_ns = %.0f", t_rs);
        $display("research_lock_us = %.1f", t_lk / 1000.0);
        $display("  search at 0.90: start %.0f ns, lock %.1f us, coarse %0d -> %0d, band_fail %h",
                 t_rs, t_lk / 1000.0, v2[13:8], v[13:8], bfv);
        ok = (t_rs >= 2000.0) && (t_rs <= 3000.0) && (t_lk > 0.0) && (t_lk < 400000.0) &&
             (v[13:8] < v2[13:8]) && (bfv == 0) && (early == 0);
        // the jump was carried into the other rows: 20 -> 10 -> 20 relock without a search
        #20000;
        rows_check(rw_err, rw_moved);
        wr(A_RATIO, 16'd10); wait_lock(2000.0, t);
        if (t < 0) bad++;
        $display("  after the search: relock at 10 in %.0f ns", t);
        #20000;
        wr(A_RATIO, 16'd20); wait_lock(2000.0, t);
        if (t < 0) bad++;
        #20000;
        // and back up: 10 % faster again
        step_and_research(1.0, t_rs, t_lk, early);
        $display("  search at 1.00: start %.0f ns, lock %.1f us", t_rs, t_lk / 1000.0);
        ok = ok && (t_rs >= 2000.0) && (t_rs <= 3000.0) && (t_lk > 0.0) && (t_lk < 400000.0) &&
             (early == 0);
        check("research_after_2us_unlocked", ok && s3_viol == 0,
              $sformatf("search start %.0f ns, lock %.1f us, early locks %0d, s3 %0d", t_rs,
                        t_lk / 1000.0, early, s3_viol));
        check("research_rows_follow", bad == 0 && rw_err <= 6.0,
              $sformatf("%0d relocks over 2 us, worst row %.2f LSB", bad, rw_err));

        // ================= stopped divided clock, stopped reference =================
        wr(A_RATIO, 16'd18); wait_lock(2000.0, t); #5000;
        wr(A_CTRL, C_RUN | C_TRK | C_CLR); #2000;
        ok = locked && !fault;
        div_stop = 1; #100;
        rdw(A_FAULTS, v);
        ok = ok && !locked && fault && v[3];
        div_stop = 0; dco_update();
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        wait_lock(3000.0, t);
        check("loop_div_stopped", ok && t >= 0, $sformatf("faults %h, relock %.0f ns", v, t));

        #5000; wr(A_CTRL, C_RUN | C_TRK | C_CLR); #2000;
        ok = locked && !fault;
        @(posedge ref_r); #1; ref_en = 0;
        #60;
        ok = ok && !locked && fault;
        ref_en = 1; #100;
        rdw(A_FAULTS, v);
        ok = ok && v[4];
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        wait_lock(3000.0, t);
        check("loop_ref_stopped", ok && t >= 0, $sformatf("faults %h, relock %.0f ns", v, t));

        // ================= bad writes while running =================
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        wr(A_RATIO, 16'd9);  rdw(A_RATIO, v); rdw(A_FAULTS, v2);
        ok = (v == 18) && v2[8] && locked;
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        wr(A_RATIO, 16'd21); rdw(A_RATIO, v); rdw(A_FAULTS, v2);
        ok = ok && (v == 18) && v2[8] && locked && (2 * int'(div_p) + int'(div_s)) == 18;
        check("bad_ratio_refused_running", ok, $sformatf("ratio %0d faults %h locked %b", v, v2, locked));
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        wr(A_MEAS, 16'h1234); rdw(A_FAULTS, v2);
        ok = v2[10] && locked;
        wr(A_CTRL, C_RUN | C_TRK | C_CLR); rdw(A_FAULTS, v);
        check("write_ro_err_addr", ok && v == 0, $sformatf("faults %h after the write, %h after a clear", v2, v));

        // ================= a preset start from the rows the calibration stored =================
        // the table has no reset; the calibration's store writes all five fields of each row, so
        // every row is valid: stopped, a preset start (cal = 0) at 10, 15 and 20 is taken (no
        // err_row) and locks
        ok = 1; worst_t = 0.0;
        foreach (pn[j]) begin
            wr(A_CTRL, C_TRK);
            wr(A_RATIO, 16'(pn[j]));
            wr(A_CTRL, C_RUN | C_TRK);
            rdw(A_FAULTS, v); rdw(A_CTRL, v2);
            ok = ok && v == 0 && v2 == (C_RUN | C_TRK) && !div_hold;
            wait_lock(20000.0, t);
            ok = ok && t >= 0;
            if (t > worst_t) worst_t = t;
        end
        check("preset_start_from_cal_rows", ok, $sformatf("faults %h ctrl %h, slowest lock %.0f ns", v, v2, worst_t));

        // ================= reference above the DCO's range: every band fails =================
        reset_dut(1.0 / 0.70);               // 700 MHz: 7 GHz at N = 10, above 6.5 GHz
        wr(A_CTRL, C_RUN | C_CAL | C_TRK);
        t = $realtime;
        do begin #20000; rdw(A_STATUS, v); end while (!v[5] && $realtime - t < 4.0e6);
        rdw(A_BANDFAIL, v); rdw(A_FAULTS, v2);
        ok = (v == 16'h07FF);
        check("range_above_flagged", ok && v2[9] && div_hold && !locked,
              $sformatf("band_fail %h faults %h hold %b", v, v2, div_hold));
        wr(A_CTRL, C_RUN | C_TRK | C_CLR);
        wr(A_RATIO, 16'd12); rdw(A_RATIO, v); rdw(A_FAULTS, v2);
        check("failed_band_ratio_refused", v == 20 && v2[9], $sformatf("ratio %0d faults %h", v, v2));

        // ================= reference below the DCO's range =================
        reset_dut(25.0);                     // 40 MHz: 0.8 GHz at N = 20, below 0.95 GHz
        wr(A_CTRL, C_RUN | C_CAL | C_TRK);
        t = $realtime;
        do begin #200000; rdw(A_STATUS, v); end while (!v[5] && $realtime - t < 40.0e6);
        rdw(A_BANDFAIL, v2);
        check("range_below_flagged", v2 == 16'h07FF && div_hold && !locked,
              $sformatf("band_fail %h", v2));
        $display("range_fail_flagged = %0d", (ok && v2 == 16'h07FF) ? 1 : 0);

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    initial if ($test$plusargs("loop")) begin #60ms; $display("FAIL timeout"); $finish; end
endmodule
