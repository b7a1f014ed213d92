// clkstop: the clock-stop path, stop_req OR retain_req through three flops clocked by fb.
`timescale 1ps/1ps
module clkstop (
    input  logic fb,
    input  logic ref_clk,
    input  logic rst_n,
    input  logic stop_req,
    input  logic retain_req,
    output logic clk_retain,
    output logic retain_ack,
    output logic stopped
);
    logic       req;
    logic [1:0] s;
    logic [1:0] r;

    // rising edge of fb: clk_retain changes while fb is high, where the retention stage's
    // output is low on both a stop and a release (doc/failures/osc-retention-release-runt.md)
    assign req = stop_req | retain_req;
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            s          <= 2'b11;
            clk_retain <= 1'b1;
        end else begin
            s          <= {s[0], req};
            clk_retain <= s[1];
        end
    end

    // synchronised copy in the reference domain
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) r <= 2'b11;
        else        r <= {r[0], clk_retain};
    end
    assign retain_ack = r[1];
    assign stopped    = r[1];
endmodule
