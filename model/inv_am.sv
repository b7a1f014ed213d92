`timescale 1ps/1fs
`include "am_delay.svh"
module inv_am (
    input logic       clk_out,
    input logic       clk_retain,
    input logic       ref_clk,
    input logic [1:0] rng,
    input logic [7:0] band,
    input logic [2:0] p,
    input logic       ring_rst,
    input logic       div_rst
);
    localparam real T_MIN    = 222.2;          // shortest period, 4.5 GHz
    localparam real PULSE    = 0.45 * 222.2;   // (a)
    localparam real HIGH_MAX = 1000.0;         // (b) longest high clk_out
    localparam real LATE     = 150.0;          // (b) a rise this long after retention is late
    localparam int  PRINTS   = 20;

    int  runt = 0, stop_low = 0, order = 0, printed = 0;
    real t_edge = -1.0;
    real t_ret_rise = 0.0;
    real t_code = -1.0e12;
    real t_ref = -1.0, ref_per = 3333.3;
    bit  ret_known = 0;
    real t_armed = -1.0;
    logic [15:0] codes_q;

    function automatic void report(string what);
        if (printed < PRINTS) begin
            $display("inv_am: %m %s at %0.3f ps", what, $realtime);
            printed++;
        end
    endfunction

    // last reference period
    always @(posedge ref_clk) begin
        if (t_ref >= 0.0) ref_per = $realtime - t_ref;
        t_ref = $realtime;
    end

    // (b) watchdog on a high clk_out
    logic wd = 1'b0;
    `AM_DELAY(w, wd)
    always @(posedge wd) begin
        if (clk_out === 1'b1) begin
            stop_low++;
            report("(b) clk_out high for 1000 ps");
        end
        wd = 1'b0;
    end

    // (a) every pulse at least 45 % of 222.2 ps; (b) no rise under retention
    always @(clk_out) begin
        if (clk_out === 1'b1 || clk_out === 1'b0) begin
            if (t_edge >= 0.0 && $realtime - t_edge < PULSE) begin
                runt++;
                if (clk_out === 1'b1) report($sformatf("(a) low pulse of %0.3f ps", $realtime - t_edge));
                else                  report($sformatf("(a) high pulse of %0.3f ps", $realtime - t_edge));
            end
            t_edge = $realtime;
            if (clk_out !== 1'b1) `AM_CANCEL(w)
            if (clk_out === 1'b1) begin
                `AM_SCHED(w, 1'b1, HIGH_MAX)
                if (clk_retain === 1'b1 && $realtime - t_ret_rise > LATE) begin
                    stop_low++;
                    report("(b) clk_out rose under retention");
                end
            end
        end
    end

    // (b) every restart begins low; (c) retention held one reference period after the last code move
    always @(clk_retain) begin
        if (clk_retain === 1'b1) begin
            t_ret_rise = $realtime;
            if (!ret_known) t_armed = $realtime;
            ret_known = 1;
        end else if (clk_retain === 1'b0 && ret_known) begin
            if (clk_out !== 1'b0) begin
                stop_low++;
                report("(b) retention released with clk_out not low");
            end
            if ($realtime - t_code < ref_per) begin
                order++;
                report($sformatf("(c) retention released %0.3f ps after a code move", $realtime - t_code));
            end
        end
    end

    // (c) rng, band, p, ring_rst, div_rst move only under retention held one reference period
    always @({rng, band, p, ring_rst, div_rst}) begin
        logic [15:0] c;
        c = {rng, band, p, ring_rst, div_rst, 1'b0};
        if (ret_known && $realtime > t_armed && !$isunknown(c) && !$isunknown(codes_q) && c != codes_q) begin
            if (clk_retain !== 1'b1) begin
                order++;
                report("(c) codes moved without retention");
            end else if ($realtime - t_ret_rise < ref_per) begin
                order++;
                report($sformatf("(c) codes moved %0.3f ps after retention rose", $realtime - t_ret_rise));
            end
            t_code = $realtime;
        end
        codes_q = c;
    end

    final $display("inv_am: %m invariant_failures = %0d runt = %0d stop_low = %0d order = %0d",
                   runt + stop_low + order, runt, stop_low, order);
endmodule
