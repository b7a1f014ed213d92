// tb_cosim: the d_cosim wrapper's pin map and preset-writer timing, as its header states them.
`timescale 1ps/1fs
module tb_cosim;
    localparam real T = 3333.333;
    logic        ref_clk = 1'b0, rst_n = 1'b1, go = 1'b0;
    logic        bb = 1'b1, div = 1'b0, fb = 1'b0, stop_req = 1'b0, srch = 1'b0;
    logic [1:0]  prng = 2'd2;
    logic [7:0]  pband = 8'hA6;
    logic [2:0]  pp = 3'd7;
    logic [7:0]  pint = 8'h9C;          // 9.75 units
    logic [29:0] dout_a, dout_b;
    logic [28:0] din;
    assign din = {ref_clk, rst_n, bb, div, fb, stop_req, go, srch, prng, pband, pp, pint};
    saatick_cosim dut (.din, .dout_a, .dout_b);

    wire [14:0] therm = dout_a[29:15];
    wire        ring_rst = dout_a[7], clk_retain = dout_a[5];
    wire [1:0]  rng = dout_a[12:11];
    wire [2:0]  p = dout_a[10:8];
    wire [7:0]  band = dout_b[29:22];
    wire [11:0] integ = dout_b[11:0];

    function automatic int count_of(input logic [14:0] t);
        int c = 0;
        for (int i = 0; i < 15; i++) c += int'(t[i]);
        return c;
    endfunction
    int npass = 0, nfail = 0;
    task automatic check(input logic [31:0] ok, input string what);
        if (ok != 0) npass++;
        else begin nfail++; $display("FAIL: %s", what); end
    endtask

    always #(T / 2.0) ref_clk = ~ref_clk;
    // fb runs from the ring's release (clk_retain follows it)
    always begin
        wait (!ring_rst);
        #100; fb = 1'b1; #111; fb = 1'b0; #111;
    end

    int edge_n = 0, e_codes = -1, e_rel = -1, e_ret = -1, e_run = -1, g_edge = -1;
    always @(posedge ref_clk) if (rst_n) begin
        edge_n++;
        #1;
        if (e_codes < 0 && band == pband && p == pp && rng == prng) e_codes = edge_n;
        if (e_rel < 0 && !ring_rst) e_rel = edge_n;
        if (e_ret < 0 && !dut.u_ctrl.retain_req) e_ret = edge_n;
        if (e_run < 0 && dut.u_ctrl.lf_run) e_run = edge_n + 1;   // first running edge
        if (g_edge < 0 && go) g_edge = edge_n;
    end

    initial begin
        #500; rst_n = 1'b0;                 // a falling edge: every simulator resets
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (14) @(posedge ref_clk);
        #(T / 4.0); go = 1'b1;
        repeat (6) @(posedge ref_clk);
        #10;
        check(e_codes == 6, $sformatf("codes rng, band, p applied at edge 6 (%0d)", e_codes));
        check(e_rel == 8, $sformatf("ring_rst and div_rst fall at edge 8 (%0d)", e_rel));
        check(e_ret == 9, $sformatf("retention request falls at edge 9 (%0d)", e_ret));
        check(g_edge == 15 && e_run == g_edge + 3,
              $sformatf("go seen at edge %0d, loop cycle 0 at edge %0d (G + 3)", g_edge, e_run));
        check(integ[11:4] == pint || integ[11:4] == pint + 8'd1 || integ[11:4] == pint - 8'd1,
              $sformatf("integral preset 4.4 = %02h (integ %03h)", pint, integ));
        check(!clk_retain, "clk_retain released (fb running)");
        check(count_of(therm) >= int'(pint[7:4]) - 4 && count_of(therm) <= int'(pint[7:4]) + 5 &&
              therm == 15'((1 << count_of(therm)) - 1),
              $sformatf("thermometer a thermometer code near the preset (%04h)", therm));
        $display("%0d passed, %0d failed", npass, nfail);
        $finish;
    end
endmodule
