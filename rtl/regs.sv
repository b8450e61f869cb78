// regs: the register map of the interface contract (docs/datasheet.md, section 2, "Registers"),
// the per-ratio code table, the sticky faults and error bits. Writes are synchronous to ckr at an edge
// where `we` is high, and idempotent (holding `we` repeats the same write). Reads are a
// combinational multiplex of `addr` (reg_rmux).
//
// The per-ratio table (plan section 6, design review N1, P3): rows N = 10..20 (index N - 10) of
// coarse (6 bits), fine (Q6.8, 14), Kp (Q4.12, 13 bits kept: up to 1.9998; the calibrated Kp
// are 0.13-0.45 over the corners), Ki (Q0.16, 16 bits: the logic bench drives the filter with
// Ki up to 0.9) and band offset (Q8.8, 15 bits kept: 0 to 127.996 LSB; a negative offset, which
// means no hop, is kept as 0): 64 bits a row. A KP write above what is kept is kept as the
// largest value (read back so).
//
// The table is a standard-cell memory (Lomvar architecture, section 6): 704 of the kit's latches
// (always_latch, DHLx1 in the flow), no reset, written from ONE write register of 64 flops (its
// own clock gate, opened by any table write). Each row's field has its own clock gate (55 gates,
// cg_icg_lat: its second output opens the latches in the simulator after the edge's flops have
// sampled, see there): the bus and the row follower write one field (or coarse and fine) of a row at a time,
// and a gate a row would have to rewrite the whole row from the write register, which would
// first need the row's other fields read into it through a read port (a read-modify-write that
// takes the port from the sequencer for a cycle and adds a cycle to every write). Timing, as the
// flops had it: the write's condition is the gate's enable in cycle k; the write register takes
// the data at edge k+1; the row field's latch is open while its gated clock is high (the first
// half of cycle k+1) and closes on its falling edge, so the row reads the new value from edge k+1
// on and the sequencer sees no change of latency. The write register changes only at rising
// edges, so it is stable while a latch closes.
//
// Valid rule (design review Q5): the latches have no reset, so each row and field has a valid bit
// (55 resettable flops, D = 1, clocked by that field's gate: set by its first write). A row is
// valid when all five fields are: the calibration's store writes all five; the bus writes one a
// write. A field never written reads 0 over the bus; the sequencer's port gives coarse 32 and fine
// 32.0 for a coarse or fine never written (the stopped loop's codes at the ports are then those of
// the first cut's reset), and its Kp, Ki and offset are used only from valid rows (below).
// Refused with err_row (FAULTS[11]), nothing else changing: a CTRL write that starts the loop from
// the table (run rising, cal = 0: a preset or manual start) while RATIO's row is not valid, and a
// RATIO write while running outside calibration (STATUS calibrating low) to a row not valid. A
// RATIO write while stopped, or during calibration (whose store will write the row, or fail its
// band), is taken; so is one in a re-search, when every row not band-failed has been stored. (A
// RATIO write in the cycle right after the CTRL write of a calibrated start, before STATUS shows
// calibrating, is judged as running: refused if its row is not valid yet.) The row follower's writes to a row not valid are dropped (it would carry a
// drift into codes never written and make them look written).
//
// Two read ports: the bus's, by TSEL (0x3..0x7), and the sequencer's, by one row index (ti_row:
// the programmed ratio while stopped, the target of a ratio change, or the row follower's row).
// Each costs about 1,000 ASAP7 cells (the flow's synthesis with that port tied to row 0: the
// sequencer's 1,027, the bus's 1,092). One port shared by the bus and a ratio change (plan
// section 6) is not built: the sequencer reads its port in most states and the target row in the
// cycle of the change without waiting, so the bus could take the port only with the sequencer
// waiting for it, which is not in this module.
// The running ratio's row has a live copy (lv_*, flops behind five gates, one a field, and one for
// its row index): loaded through the sequencer's port when the running ratio changes (lv_load) and
// written with the row by every write, so no loop path reads the table through a multiplexer.
// The sequencer stores a whole row at the end of each ratio's calibration (st_we with st_full),
// or the new Kp, Ki and G of a ratio searched again (st_we alone: its coarse and fine codes are
// carried by the row follower). The row follower (fw_we) rewrites a row's coarse and fine codes
// as the running ratio drifts (plan section 5, tracking); a register write in the same cycle wins.
// MEAS holds the measured values of the last calibration only (plan section 6): K_fine, tau and
// the calibration's fine code of the last ratio calibrated in full (MEAS 5 names it), G of the
// last ratio calibrated or searched again (MEAS 4 names it).
// RATIO: a value outside 10..20 is refused with err_ratio, a ratio whose band failed with
// err_band, a row not valid while running with err_row (in that order); N is kept. A write during
// calibration is taken into RATIO at once and acted on when calibration ends (the sequencer runs
// at RATIO then).
// TSEL: a row outside 10..20 is refused (row kept, err_addr); bits [7:5] are always taken.
//
// Register groups that hold between writes are clocked through their own gate (no hold
// multiplexer): CTRL, RATIO, TSEL, MSEL, MEAS (two groups), the sticky faults and error bits, the
// e readback, the live copy. Every bit with a reset value or set by hardware is the kit's
// resettable flop; the write register and the latches have none. Each gate's SE (test) input is
// the reset: the gates pass the clock while the reset is held, so a simulator that loads a reset
// at a clock edge (a reset low from time 0 has no falling edge: the logic bench, d_cosim) loads
// the gated flops too; the silicon's asynchronous reset does not need it.
module regs (
    input  logic        clk,          // ckr
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // control
    output logic        run,
    output logic        manual,
    output logic        cal,
    output logic        track_en,
    output logic        clr,          // one-cycle pulse: clear sticky faults and error bits
    output logic [4:0]  ratio,
    // the sequencer's read port of the table, row ti_row = N - 10
    input  logic [3:0]  ti_row,
    output logic [5:0]  ti_coarse,
    output logic [13:0] ti_fine,      // Q6.8
    output logic [15:0] ti_kp,        // Q4.12
    output logic [15:0] ti_ki,        // Q0.16
    output logic [15:0] ti_off,       // Q8.8 signed
    // the live copy of the running ratio's row: lv_load makes row ti_row the running row
    input  logic        lv_load,
    output logic [5:0]  lv_coarse,
    output logic [13:0] lv_fine,
    output logic [15:0] lv_kp,
    output logic [15:0] lv_ki,
    output logic [15:0] lv_off,
    // row store from calibration
    input  logic        st_we,
    input  logic        st_full,      // with st_we: the whole row (calibration), else Kp, Ki, G
    input  logic [3:0]  st_row,
    input  logic [5:0]  st_coarse,
    input  logic [13:0] st_fine,
    input  logic [15:0] st_kp,
    input  logic [15:0] st_ki,
    input  logic [15:0] st_off,
    input  logic [15:0] st_kc,
    input  logic [15:0] st_g,
    input  logic [15:0] st_tau,
    // row follower: a drift-corrected coarse and fine code of one row
    output logic        tbl_bus,      // the bus writes a table register now: the sequencer waits
    input  logic        fw_we,
    input  logic [3:0]  fw_row,
    input  logic [5:0]  fw_coarse,
    input  logic [13:0] fw_fine,
    // status
    input  logic [10:0] band_fail,
    input  logic        locked,       // the ports' values
    input  logic        fault,
    input  logic        closed,
    input  logic        armed,
    input  logic        calibrating,
    input  logic        cal_done,
    input  logic        chg_active,
    input  logic        div_hold,
    // fault and error sources
    input  logic        lol_sat,      // pulses from lock_detect
    input  logic        lol_end,
    input  logic [2:0]  wd_seen,      // {ref, div, ckr} missing, via sync2
    input  logic        mon_flag,     // pulse from freq_monitor
    input  logic        err_band_set, // pulse from the sequencer (RATIO's band failed at the end)
    // live values
    input  logic [15:0] moncnt,
    input  logic [5:0]  fine_code,
    input  logic [5:0]  coarse_code,
    input  logic [13:0] integ,        // Q6.8
    input  logic signed [4:0] e,
    input  logic        fresh,
    output logic        f_sticky      // sticky lock and monitor faults, for the fault port
);
    // The written registers' addresses; the read map's layout is reg_rmux's (0x0..0xF).
    localparam logic [3:0] A_CTRL = 4'h0, A_RATIO = 4'h1, A_TSEL = 4'h2, A_COARSE = 4'h3,
                           A_FINE = 4'h4, A_KP = 4'h5, A_KI = 4'h6, A_OFFSET = 4'h7,
                           A_MEAS = 4'h8;

    logic se;                             // every gate's SE: open while the reset is held
    assign se = !rst_n;

    // the table: latches, one row and field a gate
    logic [10:0][5:0]  t_coarse;
    logic [10:0][13:0] t_fine;
    logic [10:0][12:0] t_kp;
    logic [10:0][15:0] t_ki;
    logic [10:0][14:0] t_off;
    logic [10:0]       v_co, v_fi, v_kp, v_ki, v_of;   // row and field written since reset
    logic [15:0]       rv;                             // row valid (all five), 0 above row 10
    // the live copy's row
    logic [3:0]  lv_row;
    // MEAS: the last calibration's measured values
    logic [15:0] m_kc, m_g, m_tau;
    logic [13:0] m_fcal;
    logic [4:0]  m_n_g, m_n_full;
    logic [4:0]  tsel;
    logic [2:0]  msel;
    logic [3:0]  ri;                  // row index of TSEL
    logic [3:0]  rr;                  // row index of RATIO
    logic        f_sat, f_end, f_mon, err_ratio, err_band, err_addr, err_row;
    logic [4:0]  e_last;
    logic        fresh_last;
    logic [7:0]  fresh_cnt;
    logic        wr_ctrl, wr_ratio, wr_tsel, in_range, band_ok, tsel_ok;
    logic        start_nv, ratio_nv;  // refused: the row is not valid
    logic [3:0]  wi;                  // row index of a RATIO write

    assign rv       = {5'd0, v_co & v_fi & v_kp & v_ki & v_of};
    assign ri       = 4'(tsel - 5'd10);
    assign rr       = 4'(ratio - 5'd10);
    assign wr_ctrl  = we && (addr == A_CTRL);
    assign wr_ratio = we && (addr == A_RATIO);
    assign wr_tsel  = we && (addr == A_TSEL);
    assign in_range = (wdata >= 16'd10) && (wdata <= 16'd20);
    assign wi       = 4'(wdata[4:0] - 5'd10);
    assign band_ok  = !in_range || !band_fail[wi];
    assign tsel_ok  = (wdata[4:0] >= 5'd10) && (wdata[4:0] <= 5'd20);
    // a start from the table (run rising with cal = 0) while RATIO's row is not valid
    assign start_nv = wr_ctrl && wdata[0] && !wdata[3] && !run && !rv[rr];
    // a ratio change while running, outside calibration, to a row not valid
    assign ratio_nv = wr_ratio && in_range && band_ok && run && !calibrating && !rv[wi];
    assign clr      = wr_ctrl && wdata[2] && !start_nv;
    assign f_sticky = f_sat || f_end || f_mon;

    // One write a field a cycle, shared by the rows (P3): the bus's (a table register at row
    // TSEL) or the sequencer's (a row's coarse and fine codes from the follower or a
    // calibration's store; Kp, Ki and the offset from a store). The sequencer holds its writes
    // while the bus writes a table register (tbl_bus, one cycle), so the two never meet.
    logic        b_co, b_fi, b_kp, b_ki, b_of;      // the bus writes this field of row ri
    assign b_co    = we && (addr == A_COARSE);
    assign b_fi    = we && (addr == A_FINE);
    assign b_kp    = we && (addr == A_KP);
    assign b_ki    = we && (addr == A_KI);
    assign b_of    = we && (addr == A_OFFSET);
    assign tbl_bus = b_co || b_fi || b_kp || b_ki || b_of;

    logic        s_cf, e_cf_i, e_co, e_fi, e_kp, e_ki, e_of;
    logic [3:0]  r_cf_i, r_co, r_fi, r_kp, r_ki, r_of;
    logic [5:0]  w_co;
    logic [13:0] w_fi;
    logic [12:0] w_kp;
    logic [15:0] w_ki;
    logic [14:0] w_of;
    function automatic logic [12:0] kp_sat(input logic [15:0] v);
        kp_sat = (v > 16'h1FFF) ? 13'h1FFF : v[12:0];
    endfunction
    function automatic logic [14:0] of_keep(input logic [15:0] v);
        of_keep = v[15] ? 15'd0 : v[14:0];
    endfunction
    always_comb begin
        s_cf   = st_we && st_full;                   // a calibration's whole row
        // the sequencer's coarse and fine write; the follower's only into a valid row
        e_cf_i = (s_cf || (fw_we && rv[fw_row])) && !tbl_bus;
        r_cf_i = s_cf ? st_row : fw_row;
        e_co = b_co || e_cf_i;  r_co = b_co ? ri : r_cf_i;
        w_co = b_co ? wdata[5:0] : (s_cf ? st_coarse : fw_coarse);
        e_fi = b_fi || e_cf_i;  r_fi = b_fi ? ri : r_cf_i;
        w_fi = b_fi ? {wdata[5:0], wdata[15:8]} : (s_cf ? st_fine : fw_fine);
        e_kp = b_kp || (st_we && !tbl_bus);  r_kp = b_kp ? ri : st_row;
        w_kp = kp_sat(b_kp ? wdata : st_kp);
        e_ki = b_ki || (st_we && !tbl_bus);  r_ki = b_ki ? ri : st_row;
        w_ki = b_ki ? wdata : st_ki;
        e_of = b_of || (s_cf && !tbl_bus);   r_of = b_of ? ri : st_row;
        w_of = of_keep(b_of ? wdata : st_off);
    end

    // The write register: takes every table write at the edge that ends its cycle.
    logic        gk_w;
    logic [5:0]  wr_co;
    logic [13:0] wr_fi;
    logic [12:0] wr_kp;
    logic [15:0] wr_ki;
    logic [14:0] wr_of;
    cg_icg u_cg_w (.clk, .en(e_co || e_fi || e_kp || e_ki || e_of), .se, .gclk(gk_w));
    always_ff @(posedge gk_w) begin
        wr_co <= w_co; wr_fi <= w_fi; wr_kp <= w_kp; wr_ki <= w_ki; wr_of <= w_of;
    end

    // The rows: a gate a row and field, opened by that field's write to that row; its latch is
    // open while the gated clock is high; its valid flop is set by the same clock.
    for (genvar i = 0; i < 11; i++) begin : g_row
        logic gk_co, gk_fi, gk_kp, gk_ki, gk_of;         // the valid flops' clocks
        logic gl_co, gl_fi, gl_kp, gl_ki, gl_of;         // the latches' enables
        logic [5:0]  l_co;
        logic [13:0] l_fi;
        logic [12:0] l_kp;
        logic [15:0] l_ki;
        logic [14:0] l_of;
        cg_icg_lat u_cg_co (.clk, .en(e_co && (r_co == 4'(i))), .se, .gclk(gk_co),
                            .gclk_lat(gl_co));
        cg_icg_lat u_cg_fi (.clk, .en(e_fi && (r_fi == 4'(i))), .se, .gclk(gk_fi),
                            .gclk_lat(gl_fi));
        cg_icg_lat u_cg_kp (.clk, .en(e_kp && (r_kp == 4'(i))), .se, .gclk(gk_kp),
                            .gclk_lat(gl_kp));
        cg_icg_lat u_cg_ki (.clk, .en(e_ki && (r_ki == 4'(i))), .se, .gclk(gk_ki),
                            .gclk_lat(gl_ki));
        cg_icg_lat u_cg_of (.clk, .en(e_of && (r_of == 4'(i))), .se, .gclk(gk_of),
                            .gclk_lat(gl_of));
        always_latch if (gl_co) l_co = wr_co;
        always_latch if (gl_fi) l_fi = wr_fi;
        always_latch if (gl_kp) l_kp = wr_kp;
        always_latch if (gl_ki) l_ki = wr_ki;
        always_latch if (gl_of) l_of = wr_of;
        assign t_coarse[i] = l_co;
        assign t_fine[i]   = l_fi;
        assign t_kp[i]     = l_kp;
        assign t_ki[i]     = l_ki;
        assign t_off[i]    = l_of;
        logic q_co, q_fi, q_kp, q_ki, q_of;
        always_ff @(posedge gk_co or negedge rst_n) if (!rst_n) q_co <= 1'b0; else q_co <= 1'b1;
        always_ff @(posedge gk_fi or negedge rst_n) if (!rst_n) q_fi <= 1'b0; else q_fi <= 1'b1;
        always_ff @(posedge gk_kp or negedge rst_n) if (!rst_n) q_kp <= 1'b0; else q_kp <= 1'b1;
        always_ff @(posedge gk_ki or negedge rst_n) if (!rst_n) q_ki <= 1'b0; else q_ki <= 1'b1;
        always_ff @(posedge gk_of or negedge rst_n) if (!rst_n) q_of <= 1'b0; else q_of <= 1'b1;
        assign v_co[i] = q_co;
        assign v_fi[i] = q_fi;
        assign v_kp[i] = q_kp;
        assign v_ki[i] = q_ki;
        assign v_of[i] = q_of;
    end

    // the sequencer's read port: coarse and fine never written read as the first cut's reset
    // codes (32, 32.0), the stopped loop's codes at the ports
    assign ti_coarse = v_co[ti_row] ? t_coarse[ti_row] : 6'd32;
    assign ti_fine   = v_fi[ti_row] ? t_fine[ti_row]   : {6'd32, 8'd0};
    assign ti_kp     = 16'(t_kp[ti_row]);
    assign ti_ki     = 16'(t_ki[ti_row]);
    assign ti_off    = 16'(t_off[ti_row]);

    // the bus's read port: a field never written reads 0
    logic [5:0]  b_coarse;
    logic [13:0] b_fine;
    logic [12:0] b_kp_r;
    logic [15:0] b_ki_r;
    logic [14:0] b_off;
    assign b_coarse = t_coarse[ri] & {6{v_co[ri]}};
    assign b_fine   = t_fine[ri]   & {14{v_fi[ri]}};
    assign b_kp_r   = t_kp[ri]     & {13{v_kp[ri]}};
    assign b_ki_r   = t_ki[ri]     & {16{v_ki[ri]}};
    assign b_off    = t_off[ri]    & {15{v_of[ri]}};

    // The live copy: the row it mirrors is lv_row, or ti_row from a load on. Each field's flops
    // take a write to that row (the table's write, at the same edge) or the load.
    logic [3:0] lr;
    logic       h_co, h_fi, h_kp, h_ki, h_of;
    logic       gk_lr, gk_lco, gk_lfi, gk_lkp, gk_lki, gk_lof;
    assign lr   = lv_load ? ti_row : lv_row;
    assign h_co = e_co && (r_co == lr);
    assign h_fi = e_fi && (r_fi == lr);
    assign h_kp = e_kp && (r_kp == lr);
    assign h_ki = e_ki && (r_ki == lr);
    assign h_of = e_of && (r_of == lr);
    cg_icg u_cg_lr  (.clk, .en(lv_load),         .se, .gclk(gk_lr));
    cg_icg u_cg_lco (.clk, .en(lv_load || h_co), .se, .gclk(gk_lco));
    cg_icg u_cg_lfi (.clk, .en(lv_load || h_fi), .se, .gclk(gk_lfi));
    cg_icg u_cg_lkp (.clk, .en(lv_load || h_kp), .se, .gclk(gk_lkp));
    cg_icg u_cg_lki (.clk, .en(lv_load || h_ki), .se, .gclk(gk_lki));
    cg_icg u_cg_lof (.clk, .en(lv_load || h_of), .se, .gclk(gk_lof));
    always_ff @(posedge gk_lr or negedge rst_n)
        if (!rst_n) lv_row <= 4'd10;            // the running ratio is 20 from reset
        else        lv_row <= ti_row;
    always_ff @(posedge gk_lco or negedge rst_n)
        if (!rst_n) lv_coarse <= 6'd32;
        else        lv_coarse <= h_co ? w_co : ti_coarse;
    always_ff @(posedge gk_lfi or negedge rst_n)
        if (!rst_n) lv_fine <= {6'd32, 8'd0};
        else        lv_fine <= h_fi ? w_fi : ti_fine;
    always_ff @(posedge gk_lkp or negedge rst_n)
        if (!rst_n) lv_kp <= 16'h0400;
        else        lv_kp <= h_kp ? 16'(w_kp) : ti_kp;
    always_ff @(posedge gk_lki or negedge rst_n)
        if (!rst_n) lv_ki <= 16'h0800;
        else        lv_ki <= h_ki ? w_ki : ti_ki;
    always_ff @(posedge gk_lof or negedge rst_n)
        if (!rst_n) lv_off <= '0;
        else        lv_off <= h_of ? 16'(w_of) : ti_off;

    // CTRL, RATIO, TSEL, MSEL: each behind its gate, opened by a write that is taken
    logic gk_ctrl, gk_ratio, gk_tsel, gk_msel;
    cg_icg u_cg_ctrl  (.clk, .en(wr_ctrl && !start_nv), .se, .gclk(gk_ctrl));
    cg_icg u_cg_ratio (.clk, .en(wr_ratio && in_range && band_ok && !ratio_nv), .se,
                       .gclk(gk_ratio));
    cg_icg u_cg_tsel  (.clk, .en(wr_tsel && tsel_ok), .se, .gclk(gk_tsel));
    cg_icg u_cg_msel  (.clk, .en(wr_tsel), .se, .gclk(gk_msel));
    always_ff @(posedge gk_ctrl or negedge rst_n)
        if (!rst_n) begin
            run <= 1'b0; manual <= 1'b0; cal <= 1'b0; track_en <= 1'b1;
        end else begin
            run <= wdata[0]; manual <= wdata[1]; cal <= wdata[3]; track_en <= wdata[4];
        end
    always_ff @(posedge gk_ratio or negedge rst_n)
        if (!rst_n) ratio <= 5'd20;
        else        ratio <= wdata[4:0];
    always_ff @(posedge gk_tsel or negedge rst_n)
        if (!rst_n) tsel <= 5'd20;
        else        tsel <= wdata[4:0];
    always_ff @(posedge gk_msel or negedge rst_n)
        if (!rst_n) msel <= '0;
        else        msel <= wdata[7:5];

    // MEAS: G and its ratio at every store, the rest at a calibration's whole row
    logic gk_mg, gk_mf;
    cg_icg u_cg_mg (.clk, .en(st_we), .se, .gclk(gk_mg));
    cg_icg u_cg_mf (.clk, .en(st_we && st_full), .se, .gclk(gk_mf));
    always_ff @(posedge gk_mg or negedge rst_n)
        if (!rst_n) begin
            m_g <= '0; m_n_g <= '0;
        end else begin
            m_g <= st_g; m_n_g <= 5'(st_row) + 5'd10;
        end
    always_ff @(posedge gk_mf or negedge rst_n)
        if (!rst_n) begin
            m_kc <= '0; m_tau <= '0; m_fcal <= '0; m_n_full <= '0;
        end else begin
            m_kc <= st_kc; m_tau <= st_tau; m_fcal <= st_fine; m_n_full <= 5'(st_row) + 5'd10;
        end

    // sticky faults and error bits: a set in the same cycle as a clear wins; the group's gate
    // opens on any set or a clear
    logic s_ratio, s_band, s_addr, s_row, gk_f;
    assign s_ratio = wr_ratio && !in_range;
    assign s_band  = (wr_ratio && in_range && !band_ok) || err_band_set;
    assign s_addr  = (we && (addr >= A_MEAS)) || (wr_tsel && !tsel_ok);
    assign s_row   = start_nv || ratio_nv;
    cg_icg u_cg_f (.clk, .en(clr || lol_sat || lol_end || mon_flag || s_ratio || s_band || s_addr
                             || s_row), .se, .gclk(gk_f));
    always_ff @(posedge gk_f or negedge rst_n)
        if (!rst_n) begin
            f_sat <= 1'b0; f_end <= 1'b0; f_mon <= 1'b0;
            err_ratio <= 1'b0; err_band <= 1'b0; err_addr <= 1'b0; err_row <= 1'b0;
        end else begin
            f_sat     <= lol_sat  || (f_sat && !clr);
            f_end     <= lol_end  || (f_end && !clr);
            f_mon     <= mon_flag || (f_mon && !clr);
            err_ratio <= s_ratio  || (err_ratio && !clr);
            err_band  <= s_band   || (err_band && !clr);
            err_addr  <= s_addr   || (err_addr && !clr);
            err_row   <= s_row    || (err_row && !clr);
        end

    // the e readback: the last fresh sample and the fresh count behind a gate opened by a fresh
    // sample; whether the last sample was fresh, every cycle
    logic gk_e;
    cg_icg u_cg_e (.clk, .en(fresh), .se, .gclk(gk_e));
    always_ff @(posedge gk_e or negedge rst_n)
        if (!rst_n) begin
            e_last <= '0; fresh_cnt <= '0;
        end else begin
            e_last <= e; fresh_cnt <= fresh_cnt + 8'd1;
        end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) fresh_last <= 1'b0;
        else        fresh_last <= fresh;

    // The bus read: MSEL's MEAS word, then the read multiplexer on `addr` (reg_rmux), which lays
    // out each word as the register map has it.
    logic [15:0] meas;
    always_comb begin
        case (msel)
            3'd0:    meas = m_kc;
            3'd1:    meas = m_g;
            3'd2:    meas = m_tau;
            3'd3:    meas = {2'd0, m_fcal};
            3'd4:    meas = {11'd0, m_n_g};
            3'd5:    meas = {11'd0, m_n_full};
            default: meas = '0;
        endcase
    end
    reg_rmux u_rmux (
        .addr,
        .ctrl({track_en, cal, 1'b0, manual, run}),
        .ratio,
        .tsel({msel, tsel}),
        .coarse(b_coarse), .fine(b_fine), .kp(b_kp_r), .ki(b_ki_r), .off(b_off),
        .meas,
        .status({div_hold, 4'd0, chg_active, cal_done, calibrating, armed, closed, fault, locked}),
        .faults({err_row, err_addr, err_band, err_ratio, 2'd0, f_mon, wd_seen, f_end, f_sat}),
        .band_fail,
        .moncnt,
        .live_c(coarse_code), .live_f(fine_code),
        .integ,
        .e_rb({fresh_cnt, 2'd0, fresh_last, e_last}),
        .rdata
    );
endmodule
