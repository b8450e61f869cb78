// band_search: the coarse code of one ratio by counter races (plan section 4, design review R11).
//
// With the fine code at KS (11, near the fast end, so every lock code lands within KS .. KS + 63/r,
// r the fine range in coarse units: 11..53 at r = 1.5, inside the tracker's inner range), six races set the coarse code by successive approximation to the highest
// code still fast (a higher code is slower, R1); "fast" is a divided count of 2,048 or more in
// 2,048 reference cycles (count[11]). Five final races at that code keep it by majority (3 of
// 5 fast), or take the next faster code. Range ends (R11): a result of 0 is checked by a race at
// coarse 0, fine 0, which flags `fail` if still slow (the reference is above the DCO's range);
// a result of 63 by a race at coarse 63, fine 63, which flags `fail` if still fast (below the
// range). 11 races (12 at an end), 2,056 ckr cycles each: about 90 us.
// Each race starts SETTLE cycles after its codes are set, so the DCO and the divided clock have
// moved to them (the codes reach the DCO one ckr edge after they change here).
module band_search #(
    parameter int KS     = 11,
    parameter int SETTLE = 8
) (
    input  logic        clk,          // ckr
    input  logic        rst_n,
    input  logic        start,        // one-cycle pulse
    input  logic        abort,
    input  logic        race_done,
    input  logic        race_fast,    // race_count[11]: the divided count reached 2,048
    output logic        race_restart,
    output logic [5:0]  coarse,       // codes to drive while busy (loop open)
    output logic [5:0]  fine,
    output logic        busy,
    output logic        done,         // one-cycle pulse: code and fail valid
    output logic        fail,
    output logic [5:0]  code
);
    typedef enum logic [1:0] {B_IDLE, B_SETTLE, B_RACE} bst_t;
    typedef enum logic [1:0] {P_SAR, P_FINAL, P_CHECK} bph_t;
    bst_t       st;
    bph_t       ph;
    logic [2:0] bitn;                 // SAR bit being tried
    logic [2:0] nfin, votes;
    logic [3:0] scnt;
    logic       fast;
    logic [5:0] keep_code;
    logic       keep;

    assign busy         = (st != B_IDLE);
    assign race_restart = (st == B_SETTLE) && (scnt == 4'(SETTLE - 1));
    assign fast         = race_fast;
    assign keep         = (votes + 3'(fast)) >= 3'd3;
    assign keep_code    = keep ? code : ((code == 6'd0) ? 6'd0 : code - 6'd1);

    // The control (state, settle count, done) on clk; the search's registers (phase, bit, votes,
    // codes, result) change only at a start or at a race's end, so they sit behind a clock gate
    // open for those edges alone and need no hold multiplexer.
    logic ev_start, ev_race, gclk_r;
    assign ev_start = !abort && (st == B_IDLE) && start;
    assign ev_race  = !abort && (st == B_RACE) && race_done;
    // SE (the reset) opens it during reset too, so the reset values (coarse 32, fine KS) load in a
    // simulation whose reset has no falling edge (the loop model, d_cosim: the reset branch runs at
    // a clock edge)
    cg_icg u_gr (.clk(clk), .en(ev_start || ev_race), .se(!rst_n), .gclk(gclk_r));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st   <= B_IDLE;
            scnt <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                st <= B_IDLE;
            end else begin
                case (st)
                    B_IDLE: if (start) begin
                        scnt <= '0;
                        st   <= B_SETTLE;
                    end
                    B_SETTLE: begin
                        scnt <= scnt + 4'd1;
                        if (race_restart) st <= B_RACE;
                    end
                    B_RACE: if (race_done) begin
                        scnt <= '0;
                        st   <= B_SETTLE;
                        if ((ph == P_FINAL && nfin == 3'd4 && keep_code != 6'd0 &&
                             keep_code != 6'd63) || ph == P_CHECK) begin
                            st <= B_IDLE; done <= 1'b1;
                        end
                    end
                    default: st <= B_IDLE;
                endcase
            end
        end
    end

    always_ff @(posedge gclk_r or negedge rst_n) begin
        if (!rst_n) begin
            ph     <= P_SAR;
            bitn   <= '0;
            nfin   <= '0;
            votes  <= '0;
            coarse <= 6'd32;
            fine   <= 6'(KS);
            code   <= '0;
            fail   <= 1'b0;
        end else if (st == B_IDLE) begin               // ev_start
            ph     <= P_SAR;
            bitn   <= 3'd5;
            code   <= 6'd0;
            coarse <= 6'd32;
            fine   <= 6'(KS);
            fail   <= 1'b0;
        end else begin                                 // ev_race
            case (ph)
                P_SAR: begin
                    if (fast) code <= coarse;
                    if (bitn == 3'd0) begin
                        ph     <= P_FINAL;
                        nfin   <= '0;
                        votes  <= '0;
                        coarse <= fast ? coarse : code;
                    end else begin
                        bitn   <= bitn - 3'd1;
                        coarse <= (fast ? coarse : code) | (6'd1 << (bitn - 3'd1));
                    end
                end
                P_FINAL: begin
                    votes <= votes + 3'(fast);
                    nfin  <= nfin + 3'd1;
                    if (nfin == 3'd4) begin
                        code <= keep_code;
                        if (keep_code == 6'd0) begin
                            ph <= P_CHECK; coarse <= 6'd0;  fine <= 6'd0;
                        end else if (keep_code == 6'd63) begin
                            ph <= P_CHECK; coarse <= 6'd63; fine <= 6'd63;
                        end
                    end
                end
                default: fail <= (code == 6'd0) ? !fast : fast;   // P_CHECK
            endcase
        end
    end
endmodule
