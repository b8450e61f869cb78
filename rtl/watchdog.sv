// watchdog: missing-clock detection across the three clock domains (design review R7 and the
// second review's stopped-reference case).
//
// (a) Reference-clocked (R7): while the loop runs (`run`, divider released), flag_ckr / flag_div
//     set when ckr / div_clk shows no edge for MISS consecutive reference cycles. Each clock
//     flips a toggle flop; the ref domain takes the toggle through sync2 and counts reference
//     edges since it last changed.
// (b) Divided-clock-clocked: when the reference stops, ckr stops too and the ckr domain freezes
//     with `locked` high. flag_ref sets when div_clk counts MISS of its cycles with no reference
//     edge. It needs no ckr: lomvar_core gates the `locked` port with it and ORs it into `fault`
//     combinationally.
//
// False alarms: (a) needs div_clk slower than 1/(MISS+1) of the reference; (b) needs div_clk
// faster than MISS+1 = 5 times the reference (1.25 GHz, a DCO above 12.5 GHz at N = 10): neither is
// within the DCO's range. Detection takes MISS cycles plus the two-flop synchronizer.
//
// The flags are sticky in their own domains; a fault clear from the ckr domain reaches each one
// through a four-phase request/acknowledge (sync2 both ways). A flag whose cause persists sets
// again at once (set wins over clear). If the destination clock is stopped, the request waits.
// The ckr domain sees each flag through sync2 (`seen`), for the status register and to reset the
// lock detector.
module watchdog #(
    parameter int MISS = 4
) (
    input  logic       ckr,
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_ckr_n,    // ckr-domain reset (synchronized release)
    input  logic       rst_ref_n,    // ref-domain reset (synchronized release)
    input  logic       rst_n,        // raw reset: div_clk is stopped (div_hold) when it releases
    input  logic       div_hold,     // ckr domain; high holds the divider (div_clk stopped)
    input  logic       run,          // ckr domain: divider released and watched (not in calibration)
    input  logic       clr,          // ckr domain: one-cycle fault-clear pulse
    input  logic       div_tog,      // div_clk domain toggle (one flip per divided edge)
    output logic       flag_ckr,     // ref domain, sticky: ckr missing
    output logic       flag_div,     // ref domain, sticky: div_clk missing
    output logic       flag_ref,     // div_clk domain, sticky: reference missing
    output logic [2:0] seen          // ckr domain: {flag_ref, flag_div, flag_ckr} via sync2
);
    localparam int CW = $clog2(MISS + 1);

    // ---------------- ckr domain: toggle and clear requests ----------------
    logic ctog, req_ref, req_div, ack_ref, ack_div;

    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            ctog    <= 1'b0;
            req_ref <= 1'b0;
            req_div <= 1'b0;
        end else begin
            ctog    <= ~ctog;
            if (clr)          req_ref <= 1'b1;
            else if (ack_ref) req_ref <= 1'b0;
            if (clr)          req_div <= 1'b1;
            else if (ack_div) req_div <= 1'b0;
        end
    end

    // ---------------- ref domain: watch ckr and div_clk ----------------
    logic c_s, c_p, d_s, d_p, run_s, clr_rs;
    logic [CW-1:0] cnt_c, cnt_d;
    logic rtog;                       // flips on the reference's falling edge (below)

    sync2 u_sync_c   (.clk(ref_clk), .rst_n(rst_ref_n), .d(ctog),    .q(c_s));
    // div_tog is taken on the reference's falling edge: a locked divided edge sits within a few
    // TDC steps of the reference's rising edge, where a rising-edge flop would sample div_tog
    // as it changes, every cycle (seen in the loop bench as false missing-div flags at lock).
    logic ref_n;
    assign ref_n = ~ref_clk;
    sync2 u_sync_d   (.clk(ref_n),   .rst_n(rst_ref_n), .d(div_tog), .q(d_s));
    sync2 u_sync_run (.clk(ref_clk), .rst_n(rst_ref_n), .d(run),     .q(run_s));
    sync2 u_sync_clr (.clk(ref_clk), .rst_n(rst_ref_n), .d(req_ref), .q(clr_rs));

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            c_p      <= 1'b0;
            d_p      <= 1'b0;
            cnt_c    <= '0;
            cnt_d    <= '0;
            flag_ckr <= 1'b0;
            flag_div <= 1'b0;
        end else begin
            c_p  <= c_s;
            d_p  <= d_s;
            if (!run_s || (c_s != c_p)) cnt_c <= '0;
            else if (cnt_c != CW'(MISS)) cnt_c <= cnt_c + 1'b1;
            if (!run_s || (d_s != d_p)) cnt_d <= '0;
            else if (cnt_d != CW'(MISS)) cnt_d <= cnt_d + 1'b1;
            flag_ckr <= (cnt_c == CW'(MISS)) || (flag_ckr && !clr_rs);
            flag_div <= (cnt_d == CW'(MISS)) || (flag_div && !clr_rs);
        end
    end

    // The reference toggle for (b) flips on the reference's falling edge: a locked divided edge
    // sits within a few TDC steps of the reference's rising edge, so a toggle on that edge would
    // be sampled by div_clk right as it changes, every cycle (seen in the loop bench as false
    // missing-reference flags at lock). Half a reference period away, it is sampled cleanly.
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) rtog <= 1'b0;
        else            rtog <= ~rtog;
    end

    // ---------------- div_clk domain: watch the reference ----------------
    // The counter and its synchronizer are also reset while div_hold is high: div_clk is stopped
    // then, so the reset is taken and released with no div_clk edge near it, and a restarted
    // divider never counts with a stale history. The sticky flag keeps the raw reset only.
    // After a release the first three divided edges only fill the synchronizer and r_p (`fill`):
    // a divided clock near 2.6 times the reference (N = 10 at the fastest band) would otherwise
    // count the pipeline's stale value as missing reference edges.
    // It counts only while `run` (seen through sync2 in this domain): in calibration the divided
    // clock is far from the reference, and where its period is near an even number of reference
    // periods the toggle rtog (period 2 Tref) reads the same at every divided edge (aliasing).
    logic rst_dw_n, r_s, r_p, clr_ds, run_d;
    logic [CW-1:0] cnt_r;
    logic [1:0] fill;

    assign rst_dw_n = rst_n & ~div_hold;

    sync2 u_sync_r    (.clk(div_clk), .rst_n(rst_dw_n), .d(rtog),    .q(r_s));
    sync2 u_sync_clrd (.clk(div_clk), .rst_n(rst_n),    .d(req_div), .q(clr_ds));
    sync2 u_sync_rund (.clk(div_clk), .rst_n(rst_dw_n), .d(run),     .q(run_d));

    always_ff @(posedge div_clk or negedge rst_dw_n) begin
        if (!rst_dw_n) begin
            r_p   <= 1'b0;
            cnt_r <= '0;
            fill  <= '0;
        end else begin
            r_p <= r_s;
            if (fill != 2'd3) fill <= fill + 2'd1;
            if (r_s != r_p || fill != 2'd3 || !run_d) cnt_r <= '0;
            else if (cnt_r != CW'(MISS)) cnt_r <= cnt_r + 1'b1;
        end
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) flag_ref <= 1'b0;
        else        flag_ref <= (cnt_r == CW'(MISS)) || (flag_ref && !clr_ds);
    end

    // ---------------- back into the ckr domain ----------------
    sync2 u_ack_ref (.clk(ckr), .rst_n(rst_ckr_n), .d(clr_rs),   .q(ack_ref));
    sync2 u_ack_div (.clk(ckr), .rst_n(rst_ckr_n), .d(clr_ds),   .q(ack_div));
    sync2 u_seen_c  (.clk(ckr), .rst_n(rst_ckr_n), .d(flag_ckr), .q(seen[0]));
    sync2 u_seen_d  (.clk(ckr), .rst_n(rst_ckr_n), .d(flag_div), .q(seen[1]));
    sync2 u_seen_r  (.clk(ckr), .rst_n(rst_ckr_n), .d(flag_ref), .q(seen[2]));
endmodule
