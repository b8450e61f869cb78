// regs: the register map of the interface contract (docs/datasheet.md, section 2, "Registers"),
// the per-ratio code table, the sticky faults and error bits. Writes are synchronous to ckr at an edge
// where `we` is high, and idempotent (holding `we` repeats the same write). Reads are a
// combinational multiplex of `addr` (reg_rmux).
//
// The per-ratio table (plan section 6, design review N1, P3): rows N = 10..20 (index N - 10) of
// coarse (6 bits), fine (Q6.8, 14), Kp (Q4.12, 13 bits kept: up to 1.9998; the calibrated Kp
// are 0.13-0.45 over the corners), Ki (Q0.16, 16 bits: the logic bench drives the filter with
// Ki up to 0.9) and band offset (Q8.8, 15 bits kept: 0 to 127.996 LSB; a negative offset, which
// means no hop, is kept as 0): 64 bits a row, one register array. A KP write above what is kept
// is kept as the largest value (read back so). Two read ports only: the bus's, by TSEL (0x3..0x7), and
// the sequencer's, by one row index (ti_row: the programmed ratio while stopped, the target of a
// ratio change, or the row follower's row). The running ratio's row has a live copy (lv_*),
// loaded through the sequencer's port when the running ratio changes (lv_load) and written with
// the row by every write, so no loop path reads the table through a multiplexer of 11 rows.
// The sequencer stores a whole row at the end of each ratio's calibration (st_we with st_full),
// or the new Kp, Ki and G of a ratio searched again (st_we alone: its coarse and fine codes are
// carried by the row follower). The row follower (fw_we) rewrites a row's coarse and fine codes
// as the running ratio drifts (plan section 5, tracking); a register write in the same cycle wins.
// MEAS holds the measured values of the last calibration only (plan section 6): K_fine, tau and
// the calibration's fine code of the last ratio calibrated in full (MEAS 5 names it), G of the
// last ratio calibrated or searched again (MEAS 4 names it).
// RATIO: a value outside 10..20 is refused with err_ratio, a ratio whose band failed with
// err_band; N is kept. A write during calibration is taken into RATIO at once and acted on
// when calibration ends (the sequencer runs at RATIO then).
// TSEL: a row outside 10..20 is refused (row kept, err_addr); bits [7:5] are always taken.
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

    // the table
    logic [5:0]  t_coarse [11];
    logic [13:0] t_fine   [11];
    logic [12:0] t_kp [11];
    logic [15:0] t_ki [11];
    logic [14:0] t_off [11];
    // the live copy's row
    logic [3:0]  lv_row;
    // MEAS: the last calibration's measured values
    logic [15:0] m_kc, m_g, m_tau;
    logic [13:0] m_fcal;
    logic [4:0]  m_n_g, m_n_full;
    logic [4:0]  tsel;
    logic [2:0]  msel;
    logic [3:0]  ri;                  // row index of TSEL
    logic        f_sat, f_end, f_mon, err_ratio, err_band, err_addr;
    logic [4:0]  e_last;
    logic        fresh_last;
    logic [7:0]  fresh_cnt;
    logic        wr_ratio, in_range, band_ok, tsel_ok;
    logic [3:0]  wi;                  // row index of a RATIO write

    assign ri       = 4'(tsel - 5'd10);
    assign wr_ratio = we && (addr == A_RATIO);
    assign in_range = (wdata >= 16'd10) && (wdata <= 16'd20);
    assign wi       = 4'(wdata[4:0] - 5'd10);
    assign band_ok  = !in_range || !band_fail[wi];
    assign tsel_ok  = (wdata[4:0] >= 5'd10) && (wdata[4:0] <= 5'd20);
    assign clr      = we && (addr == A_CTRL) && wdata[2];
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
        e_cf_i = (s_cf || fw_we) && !tbl_bus;        // the sequencer's coarse and fine write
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

    // the sequencer's read port
    assign ti_coarse = t_coarse[ti_row];
    assign ti_fine   = t_fine[ti_row];
    assign ti_kp     = 16'(t_kp[ti_row]);
    assign ti_ki     = 16'(t_ki[ti_row]);
    assign ti_off    = 16'(t_off[ti_row]);

    // the live copy: the row it mirrors is lv_row, or ti_row from a load on
    logic [3:0] lr;
    assign lr = lv_load ? ti_row : lv_row;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 11; i++) begin
                t_coarse[i] <= 6'd32;
                t_fine[i]   <= {6'd32, 8'd0};
                t_kp[i]     <= 13'h0400;        // 0.25 fine LSB per TDC LSB
                t_ki[i]     <= 16'h0800;        // 1/32
                t_off[i]    <= '0;
            end
            lv_row <= 4'd10;                    // the running ratio is 20 from reset
            lv_coarse <= 6'd32; lv_fine <= {6'd32, 8'd0}; lv_kp <= 16'h0400; lv_ki <= 16'h0800;
            lv_off <= '0;
        end else begin
            for (int i = 0; i < 11; i++) begin
                if (e_co && r_co == 4'(i)) t_coarse[i] <= w_co;
                if (e_fi && r_fi == 4'(i)) t_fine[i]   <= w_fi;
                if (e_kp && r_kp == 4'(i)) t_kp[i]     <= w_kp;
                if (e_ki && r_ki == 4'(i)) t_ki[i]     <= w_ki;
                if (e_of && r_of == 4'(i)) t_off[i]    <= w_of;
            end
            lv_row    <= lr;
            lv_coarse <= (e_co && r_co == lr) ? w_co      : (lv_load ? ti_coarse : lv_coarse);
            lv_fine   <= (e_fi && r_fi == lr) ? w_fi      : (lv_load ? ti_fine   : lv_fine);
            lv_kp     <= (e_kp && r_kp == lr) ? 16'(w_kp) : (lv_load ? ti_kp     : lv_kp);
            lv_ki     <= (e_ki && r_ki == lr) ? w_ki      : (lv_load ? ti_ki     : lv_ki);
            lv_off    <= (e_of && r_of == lr) ? 16'(w_of) : (lv_load ? ti_off    : lv_off);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= 1'b0; manual <= 1'b0; cal <= 1'b0; track_en <= 1'b1;
            ratio <= 5'd20; tsel <= 5'd20; msel <= '0;
            m_kc <= '0; m_g <= '0; m_tau <= '0; m_fcal <= '0; m_n_g <= '0; m_n_full <= '0;
            err_ratio <= 1'b0; err_band <= 1'b0; err_addr <= 1'b0;
            f_sat <= 1'b0; f_end <= 1'b0; f_mon <= 1'b0;
            e_last <= '0; fresh_last <= 1'b0; fresh_cnt <= '0;
        end else begin
            if (st_we) begin
                m_g <= st_g; m_n_g <= 5'(st_row) + 5'd10;
                if (st_full) begin
                    m_kc <= st_kc; m_tau <= st_tau; m_fcal <= st_fine;
                    m_n_full <= 5'(st_row) + 5'd10;
                end
            end
            if (we) begin
                case (addr)
                    A_CTRL:   begin
                        run <= wdata[0]; manual <= wdata[1]; cal <= wdata[3];
                        track_en <= wdata[4];
                    end
                    A_RATIO:  if (in_range && band_ok) ratio <= wdata[4:0];
                    A_TSEL:   begin
                        msel <= wdata[7:5];
                        if (tsel_ok) tsel <= wdata[4:0];
                    end
                    default:  ;
                endcase
            end

            // sticky bits: a set in the same cycle as a clear wins
            f_sat     <= lol_sat  || (f_sat && !clr);
            f_end     <= lol_end  || (f_end && !clr);
            f_mon     <= mon_flag || (f_mon && !clr);
            err_ratio <= (wr_ratio && !in_range) || (err_ratio && !clr);
            err_band  <= (wr_ratio && in_range && !band_ok) || err_band_set || (err_band && !clr);
            err_addr  <= (we && (addr >= A_MEAS)) || (we && addr == A_TSEL && !tsel_ok)
                         || (err_addr && !clr);

            fresh_last <= fresh;
            if (fresh) begin
                e_last    <= e;
                fresh_cnt <= fresh_cnt + 8'd1;
            end
        end
    end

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
        .coarse(t_coarse[ri]), .fine(t_fine[ri]), .kp(t_kp[ri]), .ki(t_ki[ri]), .off(t_off[ri]),
        .meas,
        .status({div_hold, 4'd0, chg_active, cal_done, calibrating, armed, closed, fault, locked}),
        .faults({err_addr, err_band, err_ratio, 2'd0, f_mon, wd_seen, f_end, f_sat}),
        .band_fail,
        .moncnt,
        .live_c(coarse_code), .live_f(fine_code),
        .integ,
        .e_rb({fresh_cnt, 2'd0, fresh_last, e_last}),
        .rdata
    );
endmodule
