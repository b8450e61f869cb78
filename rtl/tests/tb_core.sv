// tb_core: unit checks of lomvar_core (Verilator --binary --timing). Not synthesisable.
// Built into one binary with tb_loop (rtl/tests/run.sh); it runs with +core, idles otherwise.
// Each check prints one line "PASS <name>" or "FAIL <name>: <why>"; run.sh counts them.
// No randomness: every stimulus is written out below.
//
// Clocks as on the chip: ref 250 MHz; ckr rises 0.1 ns after the reference's falling edge (so
// ~2.1 ns after its rising edge); when `div_on`, the divided clock rises 0.2 ns after the
// reference (a fresh sample) if `cyc_fresh`, and tdc_q takes `cyc_q` 0.5 ns after the reference,
// long before ckr samples it. `div_free` runs div_clk at 250 MHz on its own (stopped-reference case).

module tb_core;
    logic        ckr = 0, div_a = 0, div_b = 0, ref_r = 0, rst_n = 0;
    logic [15:0] tdc_q = 16'h00FF;
    logic        reg_we = 0;
    logic [3:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0;
    wire  [15:0] reg_rdata;
    wire  [5:0]  coarse;
    wire  [62:0] fine_th;
    wire  [3:0]  div_p;
    wire         div_s, div_hold, locked, fault;
    wire         div_clk = div_a | div_b;

    bit          ref_en = 1, ckr_en = 1, div_on = 1, div_free = 0, cyc_fresh = 1;
    logic [15:0] cyc_q = 16'h00FF;          // 8 ones: e = 0
    int          n_pass = 0, n_fail = 0;

    lomvar_core dut (
        .ckr(ckr), .div_clk(div_clk), .\ref (ref_r), .rst_n(rst_n), .tdc_q(tdc_q),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine_th(fine_th), .div_p(div_p), .div_s(div_s), .div_hold(div_hold),
        .locked(locked), .fault(fault)
    );

    // ---------------- clocks ----------------
    initial if ($test$plusargs("core")) forever begin #2; if (ref_en) ref_r = ~ref_r; end
    always @(negedge ref_r) if (ckr_en) begin #0.1; ckr = 1; #2; ckr = 0; end
    always @(posedge ref_r) if (div_on) begin
        #0.2; if (cyc_fresh) div_a = 1;
        #0.3; tdc_q = cyc_q;
        #1.0; div_a = 0;
    end
    initial if ($test$plusargs("core")) forever begin #2; if (div_free) div_b = ~div_b; else div_b = 0; end

    // ---------------- helpers ----------------
    // the interface contract's map: a preset start writes row 20 (TSEL's reset) and RATIO 20
    localparam logic [3:0] A_CTRL = 0, A_RATIO = 1, A_TSEL = 2, A_COARSE = 3, A_FINE = 4,
                           A_KP = 5, A_KI = 6, A_OFFSET = 7, A_STATUS = 9, A_FAULTS = 10, A_LIVE = 13,
                           A_INTEG = 14, A_E_RB = 15;
    localparam int ST_LOCKED = 0, ST_FAULT = 1, ST_CLOSED = 2, ST_ARMED = 3;
    localparam int F_SAT = 0, F_END = 1, F_WD_CKR = 2, F_WD_DIV = 3, F_WD_REF = 4,
                   F_ERR_RATIO = 8, F_ERR_BAND = 9, F_ERR_ADDR = 10, F_ERR_ROW = 11;

    // The register file as read through reg_rdata at the last snapshot: every cycles() and wr()
    // ends by reading all registers over the bus (0.01 ns apart, mid-cycle), and rd() returns
    // that copy.
    logic [15:0] R [16];

    task automatic snap();
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a); #0.01; R[a] = reg_rdata;
        end
    endtask

    function automatic logic [15:0] rd(input logic [3:0] a);
        return R[a];
    endfunction

    task automatic cycles(input int n);         // n ckr rising edges, then 0.5 ns, then a snapshot
        repeat (n) @(posedge ckr);
        #0.5;
        snap();
    endtask

    task automatic wr(input logic [3:0] a, input logic [15:0] d, input int hold = 1);
        @(posedge ckr); #0.3;
        reg_we = 1; reg_addr = a; reg_wdata = d;
        repeat (hold) @(posedge ckr);
        #0.3; reg_we = 0;
        #0.2; snap();
    endtask

    // The table has no reset (regs.sv): a start from a row needs all five of its fields written.
    // fill_rows writes every row with the first cut's reset values (coarse 32, fine 32.0, Kp 1/4,
    // Ki 1/32, offset 0), the start the unit checks below were written for, and TSEL back to 20.
    task automatic fill_rows();
        for (int n = 10; n <= 20; n++) begin
            wr(A_TSEL, 16'(n));
            wr(A_COARSE, 16'd32); wr(A_FINE, 16'd32); wr(A_KP, 16'h0400); wr(A_KI, 16'h0800);
            wr(A_OFFSET, 16'd0);
        end
        wr(A_TSEL, 16'd20);
    endtask

    task automatic reset_dut(input bit fill = 1);
        ref_en = 1; ckr_en = 1; div_on = 1; div_free = 0; cyc_fresh = 1; cyc_q = 16'h00FF;
        #1; rst_n = 0; #20; rst_n = 1;
        cycles(4);
        if (fill) fill_rows();
    endtask

    function automatic int ones63(input logic [62:0] v);
        int n = 0;
        for (int i = 0; i < 63; i++) n += int'(v[i]);
        return n;
    endfunction

    function automatic bit is_therm(input logic [62:0] v);  // ones below, zeros above
        int n = ones63(v);
        for (int i = 0; i < 63; i++) if (v[i] != (i < n)) return 0;
        return 1;
    endfunction

    task automatic check(input string name, input bit ok, input string why);
        if (ok) begin n_pass++; $display("PASS %s", name); end
        else    begin n_fail++; $display("FAIL %s: %s", name, why); end
    endtask

    function automatic logic [15:0] q_ones(input int k);    // rising-window thermometer
        return 16'((32'd1 << k) - 1);
    endfunction

    // ---------------- the checks ----------------
    logic [15:0] d, d2;
    int          code0, code1, ok, fails;
    real         mean;

    initial if ($test$plusargs("core")) begin
        // ---- reset values and the divider controls ----
        // the table has no reset: row 20 reads 0 over the bus, the stopped loop's ports show
        // coarse 32 and fine 32 (the sequencer's port for a coarse and fine never written)
        reset_dut(0);
        d = rd(A_RATIO); d2 = rd(A_KP);
        ok = (d == 20) && (d2 == 0) && (rd(A_KI) == 0) && (rd(A_COARSE) == 0)
             && (rd(A_FINE) == 0) && (rd(A_OFFSET) == 0) && (rd(A_CTRL) == 16'h0010) && (rd(A_TSEL) == 20)
             && (rd(A_FAULTS) == 0) && div_hold && !locked && !fault && (div_p == 10) && !div_s
             && (coarse == 32) && (ones63(fine_th) == 32);
        check("reset_values", ok, $sformatf("ratio=%0d kp=%h hold=%b locked=%b fault=%b p=%0d s=%b",
              d, d2, div_hold, locked, fault, div_p, div_s));
        fill_rows();

        wr(A_CTRL, 16'h0001);                   // run: hold falls on this edge
        #0.2; ok = !div_hold;
        wr(A_CTRL, 16'h0000); #0.2; ok = ok && div_hold;
        check("div_hold", ok, "div_hold does not follow run");

        // ---- R2: both TDC windows, bubbles, stale samples (manual: loop open) ----
        reset_dut();
        wr(A_CTRL, 16'h0003);                   // run + manual
        fails = 0;
        for (int k = 1; k <= 16; k++) begin
            cyc_q = q_ones(k); cycles(3);
            d = rd(A_E_RB);
            if ($signed(d[4:0]) != k - 8) begin
                fails++; $display("  ones=%0d: e=%0d", k, $signed(d[4:0]));
            end
        end
        // bubbles in the rising window: e = ones - 8
        cyc_q = 16'b0000_0000_1101_1111; cycles(3);
        d = rd(A_E_RB); if ($signed(d[4:0]) != -1) begin fails++; $display("  bubble 7: %0d", $signed(d[4:0])); end
        cyc_q = 16'b0000_0010_1111_1111; cycles(3);
        d = rd(A_E_RB); if ($signed(d[4:0]) != 1)  begin fails++; $display("  bubble 9: %0d", $signed(d[4:0])); end
        cyc_q = 16'b0000_1111_0111_1111; cycles(3);
        d = rd(A_E_RB); if ($signed(d[4:0]) != 3)  begin fails++; $display("  bubble 11: %0d", $signed(d[4:0])); end
        check("r2_rising_window", fails == 0, $sformatf("%0d wrong decodes", fails));

        // falling window: q0 = 0, zeros then ones -> e = -8
        fails = 0;
        for (int k = 0; k <= 15; k++) begin
            cyc_q = q_ones(8);  cycles(3);      // back to e = 0 first
            cyc_q = 16'(16'hFFFF << (16 - k)) & 16'hFFFE;   // k ones at the top, q0 = 0
            cycles(3);
            d = rd(A_E_RB);
            if ($signed(d[4:0]) != -8) begin
                fails++; $display("  q=%h: e=%0d", cyc_q, $signed(d[4:0]));
            end
        end
        check("r2_falling_window", fails == 0, $sformatf("%0d wrong decodes", fails));

        // stale: no divided edge, the TDC bits change: e and the fresh count must not move
        // (the last fresh sample is still in the pipeline for one cycle after cyc_fresh falls)
        cyc_q = q_ones(11); cycles(3);          // e = +3, fresh
        cyc_fresh = 0; cyc_q = q_ones(2);       // would read e = -6
        cycles(1); d = rd(A_E_RB);
        cycles(2); d2 = rd(A_E_RB);             // 3 reference cycles: below the watchdog's 4
        cyc_fresh = 1; cyc_q = q_ones(8);
        ok = ($signed(d[4:0]) == 3) && (d2[4:0] == d[4:0]) && (d2[15:8] == d[15:8]) && !d2[5];
        cycles(3);
        ok = ok && (rd(A_E_RB) & 16'h001F) == 0 && (rd(A_E_RB) >> 8) != d[15:8];
        check("r2_stale_ignored", ok, $sformatf("before %h, stale %h", d, d2));

        // stale samples do not move the closed-loop filter either
        reset_dut();
        wr(A_CTRL, 16'h0001);
        cyc_q = q_ones(11); cycles(4);
        cyc_fresh = 0; cycles(1); d = rd(A_INTEG); d2 = rd(A_LIVE);
        cycles(2);
        ok = (rd(A_INTEG) == d) && (rd(A_LIVE) == d2);
        cyc_fresh = 1;
        check("r2_stale_filter", ok, "integrator moved on stale samples");

        // ---- R1: the sign chain ----
        reset_dut();
        wr(A_CTRL, 16'h0001);                   // closed loop from preset 32
        cyc_q = q_ones(11);                     // e = +3: late divided edge
        fails = 0; code0 = 32;
        for (int i = 0; i < 24; i++) begin
            cycles(1);
            code1 = rd(A_LIVE) & 16'h3F;
            if (ones63(fine_th) != code1 || !is_therm(fine_th)) fails++;
        end
        ok = (code1 <= code0 - 2) && (rd(A_INTEG) >> 8) < 32 && fails == 0;
        check("r1_late_lowers", ok, $sformatf("code %0d -> %0d, therm mismatches %0d", code0, code1, fails));

        wr(A_CTRL, 16'h0000); wr(A_CTRL, 16'h0001);   // restart from the preset
        cyc_q = q_ones(5);                      // e = -3: early
        fails = 0;
        for (int i = 0; i < 24; i++) begin
            cycles(1);
            code1 = rd(A_LIVE) & 16'h3F;
            if (ones63(fine_th) != code1 || !is_therm(fine_th)) fails++;
        end
        ok = (code1 >= code0 + 2) && (rd(A_INTEG) >> 8) > 32 && fails == 0;
        check("r1_early_raises", ok, $sformatf("code %0d -> %0d, therm mismatches %0d", code0, code1, fails));

        // falling window (e = -8) also raises, with 4*Kp
        wr(A_CTRL, 16'h0000); wr(A_CTRL, 16'h0001);
        cyc_q = 16'hFF00; cycles(3);
        code1 = rd(A_LIVE) & 16'h3F;
        check("r1_falling_window_raises", code1 >= 32 + 8 - 1,
              $sformatf("code %0d after e=-8 (expect >= 39 with 4*Kp*8 = 8)", code1));

        // late and saturated near the bottom of the range: y = I - 4*Kp*8 below 0 gives code 0
        // (a signed sum taken unsigned once read y < 0 as above 63: code 63, the wrong end)
        reset_dut();
        wr(A_FINE, 16'd4);
        wr(A_CTRL, 16'h0001);
        cyc_q = q_ones(16); cycles(3);          // e = +8
        code1 = rd(A_LIVE) & 16'h3F;
        check("r1_late_at_bottom_code_0", code1 == 0,
              $sformatf("code %0d after e=+8 from I = 4 (expect 0: y = 4 - 8 < 0)", code1));

        // ---- R8: sigma-delta mean over 4096 cycles ----
        begin
            static logic [15:0] fr [6] = '{16'h4000, 16'h5555, 16'h0042, 16'hE666, 16'h8000, 16'h0001};
            static real tol = 2.0 / 4096.0;            // 1/4096 plus the first-order bound 1/4096
            foreach (fr[j]) begin
                static int sum;
                reset_dut();
                wr(A_FINE, 16'd20);
                wr(A_KI, fr[j]);
                wr(A_CTRL, 16'h0001);
                cyc_q = q_ones(7); cycles(1);   // one fresh e = -1: I = 20 + Ki
                cyc_q = q_ones(8); cycles(4);   // then e = 0: y = I
                sum = 0;
                for (int i = 0; i < 4096; i++) begin
                    cycles(1);
                    sum += ones63(fine_th);
                end
                mean = real'(sum) / 4096.0;
                check($sformatf("r8_sd_mean_%04h", fr[j]),
                      (mean - (20.0 + real'(fr[j]) / 65536.0) < tol) &&
                      ((20.0 + real'(fr[j]) / 65536.0) - mean < tol),
                      $sformatf("mean %f, want %f", mean, 20.0 + real'(fr[j]) / 65536.0));
            end
        end

        // ---- lock after 16 fresh in-window samples ----
        reset_dut();
        cyc_q = q_ones(10);                     // e = +2: the window's edge
        wr(A_CTRL, 16'h0001);                   // closed at edge w; the sample of edge w counts
        cycles(15); ok = !locked;               // 15 samples judged
        cycles(1);  ok = ok && locked && !fault;
        check("lock_after_16", ok, "locked not exactly after the 16th sample");

        // one sample out of the window restarts the count; stale samples neither count nor break
        reset_dut();
        cyc_q = q_ones(6);                      // e = -2
        wr(A_CTRL, 16'h0001);
        cycles(10); cyc_q = q_ones(5);          // e = -3: out of the window
        cycles(1);  cyc_q = q_ones(6);
        cycles(8);  cyc_fresh = 0;              // 3 stale cycles
        cycles(3);  cyc_fresh = 1;
        cycles(6);  ok = !locked;               // 14 good after the break
        cycles(3);  ok = ok && locked;
        check("lock_run_rules", ok, "lock did not need 16 consecutive fresh in-window samples");

        // ---- loss of lock: |e| = 8 for 8 fresh samples ----
        // a new cyc_q is first sampled at the next ckr edge and judged at the one after
        cyc_q = 16'hFFFF;                       // e = +8
        cycles(8); ok = locked && !fault;       // 7 saturated samples judged
        if ($test$plusargs("debug")) $display("  after 8: locked=%b fault=%b st=%h", locked, fault, rd(A_STATUS));
        cycles(1); ok = ok && !locked && fault;
        d = rd(A_STATUS);
        d = rd(A_FAULTS);
        ok = ok && d[F_SAT] && !d[F_END];
        check("lol_saturated", ok, $sformatf("status %h", d));

        cyc_q = q_ones(8); cycles(20);          // locks again, the fault stays sticky
        ok = locked && fault;
        wr(A_CTRL, 16'h0005); cycles(1);        // clear (run stays 1)
        ok = ok && !fault && locked && !rd(A_FAULTS)[F_SAT];
        check("lol_relock_and_clear", ok, $sformatf("locked=%b fault=%b", locked, fault));

        // ---- loss of lock: fine code at an end for 64 cycles ----
        reset_dut();
        wr(A_KI, 16'h8000);                     // Ki = 0.5: the code climbs to 63
        cyc_q = q_ones(6);                      // e = -2, in the window
        wr(A_CTRL, 16'h0001);
        cycles(20); ok = locked;
        cycles(150);
        d = rd(A_FAULTS);
        ok = ok && fault && d[F_END] && !d[F_SAT] && (rd(A_LIVE) & 16'h3F) == 63;
        check("lol_code_at_end", ok, $sformatf("status %h", d));

        // ---- R7: divided clock stops while locked ----
        reset_dut();
        wr(A_CTRL, 16'h0001);
        cycles(20); ok = locked && !fault;
        div_on = 0;
        cycles(9);
        d = rd(A_FAULTS);
        ok = ok && !locked && fault && d[F_WD_DIV] && !d[F_WD_CKR];
        check("wd_div_stopped", ok, $sformatf("locked=%b fault=%b status %h", locked, fault, d));
        div_on = 1; cycles(20);
        ok = !locked && fault;                  // sticky until cleared
        wr(A_CTRL, 16'h0005); cycles(12);
        ok = ok && !fault;
        cycles(20); ok = ok && locked;
        check("wd_div_clear_relock", ok, $sformatf("locked=%b fault=%b", locked, fault));

        // ---- R7: ckr stops while the reference runs ----
        reset_dut();
        wr(A_CTRL, 16'h0001);
        cycles(20); ok = locked;
        ckr_en = 0; #40;
        ok = ok && !locked && fault;
        ckr_en = 1; cycles(4);
        ok = ok && rd(A_FAULTS)[F_WD_CKR];
        check("wd_ckr_stopped", ok, $sformatf("locked=%b fault=%b", locked, fault));

        // ---- stopped reference: ref and ckr stop, div_clk runs ----
        reset_dut();
        wr(A_CTRL, 16'h0001);
        cycles(20); ok = locked && !fault;
        div_on = 0; div_free = 1;               // the divider runs on from the free DCO
        @(posedge ref_r); #1; ref_en = 0;       // reference stops (high), so ckr stops too
        #40;                                    // 10 divided cycles, no ckr edge
        ok = ok && !locked && fault;
        check("wd_ref_stopped", ok, $sformatf("locked=%b fault=%b", locked, fault));
        ref_en = 1; div_free = 0; div_on = 1; cycles(6);
        d = rd(A_FAULTS);
        ok = !locked && fault && d[F_WD_REF] && !rd(A_STATUS)[ST_LOCKED];
        check("wd_ref_seen_after", ok, $sformatf("status %h", d));

        // ---- ratio writes ----
        reset_dut();
        wr(A_RATIO, 16'd15);
        ok = (rd(A_RATIO) == 15) && div_p == 7 && div_s && !rd(A_FAULTS)[F_ERR_RATIO];
        wr(A_RATIO, 16'd9);
        ok = ok && (rd(A_RATIO) == 15) && div_p == 7 && div_s && rd(A_FAULTS)[F_ERR_RATIO];
        check("ratio_9_refused", ok, $sformatf("ratio %0d p %0d s %b", rd(A_RATIO), div_p, div_s));
        wr(A_CTRL, 16'h0004);
        ok = !rd(A_FAULTS)[F_ERR_RATIO];
        wr(A_RATIO, 16'd21);
        ok = ok && (rd(A_RATIO) == 15) && div_p == 7 && div_s && rd(A_FAULTS)[F_ERR_RATIO];
        wr(A_CTRL, 16'h0004);
        wr(A_RATIO, 16'h010A);                  // 266: low bits read 10, still refused
        ok = ok && (rd(A_RATIO) == 15) && rd(A_FAULTS)[F_ERR_RATIO] && !fault;
        check("ratio_21_refused", ok, $sformatf("ratio %0d", rd(A_RATIO)));
        wr(A_CTRL, 16'h0004);
        wr(A_RATIO, 16'd12, 5);                 // reg_we held 5 cycles
        ok = (rd(A_RATIO) == 12) && div_p == 6 && !div_s && !rd(A_FAULTS)[F_ERR_RATIO];
        wr(A_TSEL, 16'd12);                     // the table row of the new ratio
        wr(A_COARSE, 16'd17, 4);
        ok = ok && coarse == 17 && (rd(A_LIVE) >> 8) == 17;
        check("ratio_ok_and_held_we", ok, $sformatf("ratio %0d p %0d s %b", rd(A_RATIO), div_p, div_s));

        // ratio change while locked: locked clears, loss of lock disarmed
        wr(A_CTRL, 16'h0001); cycles(20); ok = locked;
        wr(A_RATIO, 16'd14); cycles(1);
        ok = ok && !locked && !rd(A_STATUS)[ST_ARMED];
        check("ratio_change_unlocks", ok, $sformatf("locked=%b status %h", locked, rd(A_STATUS)));

        // ---- the table as latches: valid rule, refusals, write latency ----
        // a field never written reads 0; every row after reset
        reset_dut(0);
        fails = 0;
        for (int n = 10; n <= 20; n++) begin
            wr(A_TSEL, 16'(n));
            for (int a = A_COARSE; a <= A_OFFSET; a++) if (rd(4'(a)) != 0) fails++;
        end
        wr(A_TSEL, 16'd20);
        check("row_not_valid_reads_0", fails == 0 && coarse == 32 && ones63(fine_th) == 32,
              $sformatf("%0d fields not 0; coarse %0d fine %0d", fails, coarse, ones63(fine_th)));

        // a start from row 20 (preset, manual, with a clear) is refused until all five fields
        // are written: CTRL, FAULTS (but err_row), the divider and the ports unchanged
        fails = 0;
        for (int a = A_COARSE; a <= A_OFFSET; a++) begin
            for (int c = 0; c < 3; c++) begin
                wr(A_CTRL, (c == 0) ? 16'h0011 : (c == 1) ? 16'h0013 : 16'h0015);
                if (rd(A_CTRL) != 16'h0010 || !div_hold || rd(A_FAULTS) != (16'd1 << F_ERR_ROW)
                    || coarse != ((a > A_COARSE) ? 6'd24 : 6'd32))
                    fails++;
            end
            wr(A_CTRL, 16'h0014);               // a clear (no start) is taken
            if (rd(A_FAULTS) != 0 || rd(A_CTRL) != 16'h0010) fails++;
            case (a)
                A_COARSE: wr(A_COARSE, 16'd24);
                A_FINE:   wr(A_FINE, 16'h8020);       // 32.5
                A_KP:     wr(A_KP, 16'h0400);
                A_KI:     wr(A_KI, 16'h0800);
                default:  wr(A_OFFSET, 16'h1F00);     // 31.0
            endcase
        end
        check("start_refused_row_not_valid", fails == 0,
              $sformatf("%0d refusals wrong (CTRL %h FAULTS %h hold %b)", fails, rd(A_CTRL), rd(A_FAULTS), div_hold));
        wr(A_CTRL, 16'h0011);
        ok = (rd(A_CTRL) == 16'h0011) && !div_hold && (rd(A_FAULTS) == 0) && coarse == 24
             && (rd(A_COARSE) == 24) && (rd(A_FINE) == 16'h8020) && (rd(A_OFFSET) == 16'h1F00);
        cycles(20);
        ok = ok && locked;
        check("start_after_all_five_fields", ok, $sformatf("CTRL %h FAULTS %h hold %b locked %b coarse %0d",
              rd(A_CTRL), rd(A_FAULTS), div_hold, locked, coarse));

        // while running, a ratio change to a row not valid is refused (err_row); a bad ratio
        // still gives err_ratio
        wr(A_RATIO, 16'd15);
        ok = (rd(A_RATIO) == 20) && (rd(A_FAULTS) == (16'd1 << F_ERR_ROW)) && div_p == 10 && !div_s
             && locked && coarse == 24;
        wr(A_CTRL, 16'h0015);                   // a clear while running is taken
        ok = ok && (rd(A_FAULTS) == 0) && (rd(A_CTRL) == 16'h0011);
        wr(A_RATIO, 16'd9);
        ok = ok && (rd(A_RATIO) == 20) && (rd(A_FAULTS) == (16'd1 << F_ERR_RATIO));
        wr(A_CTRL, 16'h0015);
        check("ratio_refused_row_not_valid", ok, $sformatf("ratio %0d FAULTS %h p %0d locked %b",
              rd(A_RATIO), rd(A_FAULTS), div_p, locked));

        // stopped, a ratio write to a row not valid is taken; the start from it is refused
        wr(A_CTRL, 16'h0010);
        wr(A_RATIO, 16'd15);
        ok = (rd(A_RATIO) == 15) && (rd(A_FAULTS) == 0) && div_p == 7 && div_s && coarse == 32;
        wr(A_CTRL, 16'h0011);
        ok = ok && (rd(A_CTRL) == 16'h0010) && div_hold && (rd(A_FAULTS) == (16'd1 << F_ERR_ROW));
        wr(A_CTRL, 16'h0014);
        check("ratio_taken_stopped_start_refused", ok, $sformatf("ratio %0d FAULTS %h CTRL %h",
              rd(A_RATIO), rd(A_FAULTS), rd(A_CTRL)));

        // latency through the gates: a COARSE write of row RATIO (20) enabled in cycle k shows
        // on the port and over the bus after edge k+1 and not before; RATIO likewise on div_p
        wr(A_RATIO, 16'd20);
        @(posedge ckr); #0.3; reg_we = 1; reg_addr = A_COARSE; reg_wdata = 16'd40;
        @(negedge ckr); #1.95; ok = (coarse == 24) && (reg_rdata == 24);   // 0.05 ns before k+1
        @(posedge ckr); #0.05; ok = ok && (coarse == 40) && (reg_rdata == 40);
        #0.25; reg_addr = A_RATIO; reg_wdata = 16'd18;
        @(negedge ckr); #1.95; ok = ok && (div_p == 10) && (reg_rdata == 20);
        @(posedge ckr); #0.3; ok = ok && (reg_rdata == 18); reg_we = 0;
        cycles(2);
        ok = ok && (rd(A_RATIO) == 18) && (rd(A_COARSE) == 40) && div_p == 9 && !div_s;
        check("gated_write_latency", ok, $sformatf("coarse %0d ratio %0d p %0d", coarse, rd(A_RATIO), div_p));

        // a flop that reads a row at the edge that writes it takes the old value (the silicon's
        // order; cg_icg_lat): a ratio change 20 -> 15 reads row 15's FINE at the edge after the
        // RATIO write, and the bus writes that FINE in that same cycle. The integrator starts at
        // the old 32.0, not the new 40.0, nor 10.0 (the write register's value before the edge,
        // from row 10's FINE written last)
        reset_dut();
        wr(A_TSEL, 16'd10); wr(A_FINE, 16'd10); wr(A_TSEL, 16'd15);
        wr(A_CTRL, 16'h0011); cycles(20); ok = locked;
        @(posedge ckr); #0.3; reg_we = 1; reg_addr = A_RATIO; reg_wdata = 16'd15;
        @(posedge ckr); #0.3; reg_addr = A_FINE; reg_wdata = 16'd40;
        @(posedge ckr); #0.3; reg_we = 0;
        cycles(3);
        ok = ok && (rd(A_INTEG) == 16'h2000) && (rd(A_FINE) == 40) && (rd(A_RATIO) == 15);
        check("row_read_at_its_write_edge", ok, $sformatf("integrator %h (old 2000, new 2800, register 0a00) fine %0d",
              rd(A_INTEG), rd(A_FINE)));

        // the row follower carries a drift into valid rows only: rows 20 and 15 written, the
        // others not; locked at 20 with tracking, e = +1 for 160 cycles drifts the integrator
        // about 5 LSB down: row 15's FINE moves, every other row still reads 0 and a start from
        // one of them is still refused
        reset_dut(0);
        wr(A_COARSE, 16'd32); wr(A_FINE, 16'd32); wr(A_KP, 16'h0400); wr(A_KI, 16'h0800);
        wr(A_OFFSET, 16'h1F00);
        wr(A_TSEL, 16'd15);
        wr(A_COARSE, 16'd30); wr(A_FINE, 16'd30); wr(A_KP, 16'h0400); wr(A_KI, 16'h0800);
        wr(A_OFFSET, 16'h1F00);
        wr(A_TSEL, 16'd20);
        wr(A_CTRL, 16'h0011); cycles(20); ok = locked;
        cyc_q = q_ones(9); cycles(160); cyc_q = 16'h00FF; cycles(600);
        ok = ok && locked && (rd(A_FINE) != 32);             // row 20 took the live code
        wr(A_TSEL, 16'd15);
        ok = ok && (rd(A_FINE) != 30) && (rd(A_COARSE) == 30);
        fails = 0;
        for (int n = 10; n <= 19; n++) begin
            if (n == 15) continue;
            wr(A_TSEL, 16'(n));
            for (int a = A_COARSE; a <= A_OFFSET; a++) if (rd(4'(a)) != 0) fails++;
        end
        wr(A_CTRL, 16'h0010); wr(A_RATIO, 16'd12); wr(A_CTRL, 16'h0011);
        ok = ok && fails == 0 && (rd(A_CTRL) == 16'h0010) && (rd(A_FAULTS) == (16'd1 << F_ERR_ROW));
        wr(A_TSEL, 16'd15);
        check("follower_skips_rows_not_valid", ok, $sformatf("row 15 fine %h, %0d fields of rows not valid not 0, CTRL %h FAULTS %h",
              rd(A_FINE), fails, rd(A_CTRL), rd(A_FAULTS)));

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    initial if ($test$plusargs("core")) begin #2ms; $display("FAIL timeout"); $finish; end
endmodule
