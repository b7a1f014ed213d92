// seq: saatick's sequencer (reset at full codes, search, release, N change, sleep, override).
`timescale 1ps/1ps
module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  n,
    input  logic        enable,
    input  logic        sleep,
    input  logic        ovr,
    input  logic        ovr_hold,
    input  logic        ctrl_wr,
    input  logic        ovr_wr,
    input  logic        research_req,
    input  logic        retain_ack,
    input  logic        srch_done,
    input  logic        srch_err,
    input  logic [11:0] srch_preset,
    input  logic [7:0]  therm_preset,
    output logic        retain_req,
    output logic        clk_dis,
    output logic [2:0]  p,
    output logic        hold_ring,
    output logic        full_codes,
    output logic        ovr_load,
    output logic        srch_start,
    output logic        srch_abort,
    output logic        lf_load,
    output logic [11:0] lf_load_val,
    output logic        lf_run,
    output logic        rc_mid,
    output logic [3:0]  state
);
    typedef enum logic [3:0] {
        S_RESET   = 4'd0,   // ring held at full codes, retention
        S_SEARCH  = 4'd1,   // band search under retention
        S_RELEASE = 4'd2,   // ring running from the search's codes, retention still held
        S_LOOP    = 4'd3,   // loop running, retention released
        S_RETAIN  = 4'd4,   // loop stopped, waiting for retention before codes move
        S_SLEEP   = 4'd5,   // ring stopped and held, retention
        S_OVR     = 4'd6,   // preset codes applied under retention, ring held
        S_ERROR   = 4'd7,   // search found no band: retention held, ring held
        S_WAKE    = 4'd8    // clk_dis released, ring still held, before the search
    } st_t;
    st_t st;
    logic [2:0] t;
    logic       change;      // a write that needs the codes to move
    logic       pend;        // such a write seen in a state that cannot act on it at once

    // A state that reads the registers as it exits clears pend, except for a write landing on
    // that same edge: the registers take it only after the edge, so it stays pending (4-9).

    assign state = st;

    // a write that changes N, enable or sleep, or OVERRIDE's apply bit or range
    assign change = ctrl_wr || ovr_wr;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= S_RESET;
            t           <= 3'd0;
            retain_req  <= 1'b1;
            clk_dis     <= 1'b0;
            p           <= 3'd0;
            hold_ring   <= 1'b1;
            full_codes  <= 1'b1;
            ovr_load    <= 1'b0;
            srch_start  <= 1'b0;
            srch_abort  <= 1'b0;
            pend        <= 1'b0;
            lf_load     <= 1'b1;
            lf_load_val <= 12'hF00;
            lf_run      <= 1'b0;
            rc_mid      <= 1'b1;
        end else begin
            srch_start <= 1'b0;
            srch_abort <= 1'b0;
            if (change) pend <= 1'b1;
            full_codes <= 1'b0;
            ovr_load   <= 1'b0;
            t          <= (t == 3'd7) ? t : t + 3'd1;
            case (st)
                S_RESET: begin
                    // ring_rst 4 cycles at full codes (bubbles), retention acknowledged
                    lf_load     <= 1'b1;
                    lf_load_val <= 12'hF00;
                    full_codes  <= 1'b1;
                    if (t >= 3'd3 && retain_ack) begin
                        t    <= 3'd0;
                        pend <= change;
                        if (!enable || sleep) begin
                            clk_dis <= 1'b1;
                            st      <= S_SLEEP;
                        end else if (ovr) begin
                            st <= S_OVR;
                        end else begin
                            p          <= n;
                            srch_start <= 1'b1;
                            st         <= S_SEARCH;
                        end
                    end
                end
                S_SEARCH: begin
                    lf_load <= 1'b0;
                    rc_mid  <= 1'b1;
                    if (change || pend) begin
                        // a new N, sleep or override during the search: start again
                        srch_abort <= 1'b1;
                        pend       <= 1'b0;
                        t          <= 3'd0;
                        st         <= S_RETAIN;
                    end else if (srch_done) begin
                        t <= 3'd0;
                        if (srch_err) begin
                            st <= S_ERROR;
                        end else begin
                            lf_load     <= 1'b1;
                            lf_load_val <= srch_preset;
                            hold_ring   <= 1'b0;
                            st          <= S_RELEASE;
                        end
                    end
                end
                S_OVR: begin
                    // codes at edge 0, ring released at edge 2, retention released at edge 4
                    lf_load     <= 1'b1;
                    lf_load_val <= {therm_preset, 4'h0};
                    rc_mid      <= 1'b1;
                    if (t == 3'd0) begin
                        ovr_load <= 1'b1;
                        p        <= n;
                    end
                    if (t == 3'd2) begin
                        hold_ring <= 1'b0;
                        t         <= 3'd0;
                        st        <= S_RELEASE;
                    end
                end
                S_RELEASE: begin
                    // the ring runs from the release edge; retention falls 2 cycles later
                    lf_load <= 1'b0;
                    lf_run  <= !(ovr && ovr_hold);
                    rc_mid  <= 1'b0;
                    if (t == 3'd1) begin
                        retain_req <= 1'b0;
                        st         <= S_LOOP;
                    end
                end
                S_LOOP: begin
                    lf_run <= !(ovr && ovr_hold);
                    if (change || pend || research_req) begin
                        pend       <= 1'b0;
                        lf_run     <= 1'b0;
                        retain_req <= 1'b1;
                        t          <= 3'd0;
                        st         <= S_RETAIN;
                    end
                end
                S_RETAIN: begin
                    lf_run <= 1'b0;
                    if (retain_ack && t >= 3'd1) begin
                        t         <= 3'd0;
                        pend      <= change;
                        hold_ring <= 1'b1;
                        if (!enable || sleep) begin
                            st <= S_SLEEP;
                        end else if (ovr) begin
                            st <= S_OVR;
                        end else begin
                            st <= S_WAKE;
                        end
                    end
                end
                S_SLEEP: begin
                    // ring held and stopped; leaves on enable without sleep
                    hold_ring <= 1'b1;
                    if (t >= 3'd1) clk_dis <= 1'b1;
                    if (enable && !sleep && t >= 3'd2) begin
                        pend    <= change;
                        clk_dis <= 1'b0;
                        t       <= 3'd0;
                        if (ovr) st <= S_OVR;
                        else     st <= S_WAKE;
                    end
                end
                S_WAKE: begin
                    if (t >= 3'd1) begin
                        p          <= n;
                        srch_start <= 1'b1;
                        t          <= 3'd0;
                        st         <= S_SEARCH;
                    end
                end
                S_ERROR: begin
                    hold_ring <= 1'b1;
                    if (change || pend) begin
                        pend <= 1'b0;
                        t  <= 3'd0;
                        st <= S_RETAIN;
                    end
                end
                default: st <= S_RESET;
            endcase
        end
    end
endmodule
