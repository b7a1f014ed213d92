// recenter: drift recentring, rc steps by one unit when the integral sits near an end.
`timescale 1ps/1ps
module recenter #(
    parameter logic [3:0]  HI   = 4'd12,
    parameter logic [3:0]  LO   = 4'd3,
    parameter int unsigned WAIT = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mid,
    input  logic        track,
    input  logic [3:0]  integ_hi,
    output logic [7:0]  rc,
    output logic        step_up,
    output logic        step_dn
);
    logic [5:0] cnt;
    logic       near_hi, near_lo;

    // integral >= HI units: rc up, integral down; integral < LO units: rc down, integral up
    assign near_hi = track && integ_hi >= HI;
    assign near_lo = track && integ_hi < LO;
    assign step_up = near_hi && cnt == 6'(WAIT - 1) && rc != 8'hFF;
    assign step_dn = near_lo && cnt == 6'(WAIT - 1) && rc != 8'h00;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rc  <= 8'd128;
            cnt <= 6'd0;
        end else begin
            if (mid) rc <= 8'd128;
            else if (step_up) rc <= rc + 8'd1;
            else if (step_dn) rc <= rc - 8'd1;
            // one step per WAIT cycles at most
            if (!(near_hi || near_lo) || cnt == 6'(WAIT - 1)) cnt <= 6'd0;
            else cnt <= cnt + 6'd1;
        end
    end
endmodule
