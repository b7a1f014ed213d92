// tb_search: the band search alone, its `reached` answered from a decision table (searchrtl.py).
`timescale 1ps/1ps
module tb_search;
    import saatick_pkg::*;
    localparam real T = 3333.333;

    logic        clk = 1'b0, rst_n = 1'b1, start = 1'b0, reached = 1'b0;
    logic [3:0]  n;
    logic [1:0]  rng;
    logic [7:0]  band;
    logic        ring_rst, div_rst, busy, done, err, loading;
    logic [5:0]  wlen;
    logic [11:0] load_val, preset, word;

    bandsearch dut (.clk, .rst_n, .n, .start, .abort(1'b0), .hold_ring(1'b1), .full_codes(1'b0),
        .ovr_load(1'b0), .ovr_rng(2'd0), .ovr_band(8'd0), .reached, .rng, .band, .ring_rst,
        .div_rst, .wlen, .busy, .done, .err, .loading, .load_val, .preset);

    always #(T / 2.0) clk = ~clk;

    // decision table: lines "rng band word w decision" (word: the integral word, 4.8)
    int nd = 0;
    int tr[512], tb_[512], tw[512], tl[512], td[512];
    int step_i = 0;

    initial begin
        string fname;
        int fd, r1, b1, w1, l1, d1, code;
        if (!$value$plusargs("n=%d", n)) n = 4'd8;
        $display("PKG W %0d W_FINE %0d SETTLE %0d LOGIC_DELAY_PS %0d LOGIC_DELAY_SS_PS %0d LOGIC_DELAY_FF_PS %0d",
                 W, W_FINE, SETTLE, LOGIC_DELAY_PS, LOGIC_DELAY_SS_PS, LOGIC_DELAY_FF_PS);
        $display("PKG G ACQ_BELOW %0d G_MOVES %0d G_LO %0d G_HI %0d", ACQ_BELOW, G_MOVES, G_LO, G_HI);
        for (int k = 8; k <= 15; k++)
            $display("PKG N %0d KS %0d DOFF %0d", k, KS_TAB[4 * (k - 8) +: 4], DOFF_TAB[12 * (k - 8) +: 12]);
        if ($value$plusargs("dec=%s", fname)) begin
            fd = $fopen(fname, "r");
            if (fd != 0) begin
                while (!$feof(fd)) begin
                    code = $fscanf(fd, "%d %d %d %d %d\n", r1, b1, w1, l1, d1);
                    if (code == 5) begin
                        tr[nd] = r1; tb_[nd] = b1; tw[nd] = w1; tl[nd] = l1; td[nd] = d1; nd++;
                    end
                end
                $fclose(fd);
            end
        end
        #100; rst_n = 1'b0; #100; rst_n = 1'b1;
        @(negedge clk); start = 1'b1;
        @(negedge clk); start = 1'b0;
    end

    // at each release: look the step up; set reached before the decision edge, clear it on div_rst
    always @(negedge ring_rst) begin
        int found;
        found = -1;
        for (int i = 0; i < nd; i++)
            if (tr[i] == int'(rng) && tb_[i] == int'(band) && tw[i] == int'(word) && tl[i] == int'(wlen))
                found = i;
        if (found < 0) begin
            $display("NEED %0d %0d %0d %0d", rng, band, word, wlen);
            $finish;
        end
        $display("STEP %0d %0d %0d %0d %0d %0d", step_i, rng, band, word, wlen, td[found]);
        step_i++;
        repeat (int'(wlen) - 1) @(posedge clk);
        #(T / 2.0);
        reached = (td[found] != 0);
    end
    always @(posedge div_rst) reached = 1'b0;

    // the integral word the loop filter holds during the step: the last one loaded
    always @(posedge clk) if (loading) word <= load_val;
    initial word = 12'd0;

    always @(posedge clk) if (done) begin
        $display("FINAL %0d %0d %0d %0d %0d %0d", rng, band, {dut.cnt, 5'h00}, preset, err, dut.moves);
        $finish;
    end
    initial begin
        #(T * 2000.0);
        $display("TIMEOUT");
        $finish;
    end
endmodule
