`timescale 1ps/1ps
// tb_ctrl: self-check of saatick_ctrl's loop filter and lock detector (Verilator
// --binary and Icarus). A cycle-level phase model closes the loop: the oscillator's
// frequency is f0 (1 + u count + p_s prop_s + p_l prop_l), evaluated each half cycle,
// the BBPD samples "divider late" at the rising edge and the retiming flop presents
// it at the falling edge (bb = 1 means up). Last line: "<N> passed, <M> failed".
module tb_ctrl;
    localparam real T  = 3333.333;   // ps
    localparam real U  = 0.00095;
    localparam real PS = 0.0003;
    localparam real PL = 0.0006;

    logic        clk = 1'b0, rst_n = 1'b1, bb = 1'b0, loop_en = 1'b0, ovr_en = 1'b1;
    logic [1:0]  ovr_rng = 2'd1;
    logic [7:0]  ovr_band = 8'hA5;
    logic [2:0]  ovr_p = 3'd7;
    logic [11:0] ovr_int = 12'd0;
    logic [14:0] therm;
    logic        prop_s, prop_l, lock, gear;
    logic [1:0]  rng;
    logic [7:0]  band;
    logic [2:0]  p;
    logic [11:0] integ;

    saatick_ctrl dut (.ref_clk(clk), .rst_n(rst_n), .bb(bb), .loop_en(loop_en),
        .ovr_en(ovr_en), .ovr_rng(ovr_rng), .ovr_band(ovr_band), .ovr_p(ovr_p),
        .ovr_int(ovr_int), .therm(therm), .prop_s(prop_s), .prop_l(prop_l), .rng(rng),
        .band(band), .p(p), .lock(lock), .gear(gear), .integ(integ));

    int npass = 0, nfail = 0;
    task automatic check(input bit ok, input string what);
        if (ok) npass++;
        else begin
            nfail++;
            $display("FAIL: %s", what);
        end
    endtask

    function automatic int count_of(input logic [14:0] t);
        int c = 0;
        for (int i = 0; i < 15; i++) c += int'(t[i]);
        return c;
    endfunction

    // one reference cycle with a fixed bb at the falling edge (open loop)
    task automatic cycle_open(input logic b);
        clk = 1'b1; #(T/2);
        clk = 1'b0; bb = b; #(T/2);
    endtask

    real e, cstar, ek[0:64];
    bit  lk[0:64], gr[0:64], bbs, thermo_ok;
    int  sum, lock_cycle, shift_cycle;

    // closed loop: returns the tracking lock cycle (-1 if none) for a preset and c*
    task automatic closed_loop(input real c, input real preset, input real e0);
        cstar = c;
        ovr_int = 12'(int'(preset * 256.0 + 0.5));
        loop_en = 1'b0;
        bb = (e0 > 0.0);
        repeat (3) cycle_open(e0 > 0.0);
        loop_en = 1'b1;            // runs from the next rising edge (cycle 0)
        e = e0;
        thermo_ok = 1'b1;
        for (int k = 0; k <= 64; k++) begin
            bbs = (e > 0.0);
            clk = 1'b1; #1;
            ek[k] = e; lk[k] = lock; gr[k] = gear;
            if (therm != 15'((1 << count_of(therm)) - 1)) thermo_ok = 1'b0;
            e -= (T/2) * (U * (real'(count_of(therm)) - cstar) + PS * real'(prop_s) + PL * real'(prop_l));
            #(T/2 - 1);
            clk = 1'b0; bb = bbs; #1;
            e -= (T/2) * (U * (real'(count_of(therm)) - cstar) + PS * real'(prop_s) + PL * real'(prop_l));
            #(T/2 - 1);
        end
        begin : eval
            real fm;
            bit ok;
            fm = 0.0;
            for (int k = 54; k <= 64; k++) fm += ek[k] / 11.0;
            lock_cycle = -1;
            for (int k = 64; k >= 0; k--) begin
                ok = lk[k] && gr[k] && (ek[k] - fm <= 10.0) && (fm - ek[k] <= 10.0);
                if (!ok) break;
                lock_cycle = k;
            end
            shift_cycle = -1;
            for (int k = 0; k <= 64; k++) if (gr[k] && shift_cycle < 0) shift_cycle = k;
        end
    endtask

    initial begin
        // --- reset values and the preset path
        #10; rst_n = 1'b0;         // an edge, so every simulator applies the reset
        #100; rst_n = 1'b1;
        ovr_int = 12'h764;         // 7.390625
        cycle_open(1'b1); cycle_open(1'b1);
        check(integ == 12'h764, "integral loads the preset while loop_en = 0");
        check(gear == 1'b0 && lock == 1'b0, "acquisition gear and lock = 0 while loop_en = 0");
        check(prop_s == 1'b0 && prop_l == 1'b0, "prop outputs 0 while loop_en = 0 (bb = 1)");
        check(rng == 2'd1 && band == 8'hA5 && p == 3'd7, "ovr_en = 1: codes are the preset");
        ovr_en = 1'b0; #1;
        check(rng == 2'd3 && band == 8'hFF && p == 3'd0, "ovr_en = 0: search codes (full) until seq/bandsearch");
        ovr_en = 1'b1;

        // --- delta-sigma: preset 7.25 gives a mean count of 7.25 over 64 cycles
        ovr_int = 12'h740;
        cycle_open(1'b0);
        sum = 0;
        for (int k = 0; k < 64; k++) begin
            cycle_open(1'b0);
            sum += count_of(therm);
        end
        check(sum == 464, $sformatf("delta-sigma mean: 64 cycles sum %0d, want 464", sum));

        // --- proportional path is combinational from bb (no clock edge)
        loop_en = 1'b1;
        cycle_open(1'b0);
        #(T/4); bb = 1'b1; #1;
        check(prop_s == 1'b1 && prop_l == 1'b1, "prop_s, prop_l follow bb without a clock edge (acquisition)");
        bb = 1'b0; #1;
        check(prop_s == 1'b0 && prop_l == 1'b0, "prop outputs fall with bb");
        #(T/4 - 2);
        loop_en = 1'b0;
        cycle_open(1'b1);

        // --- closed loop from 100 ps, divider late, preset at the target code
        closed_loop(7.4, 7.4, 100.0);
        check(thermo_ok, "therm is a thermometer code every cycle");
        check(lock_cycle >= 0 && lock_cycle <= 30,
              $sformatf("tracking lock by cycle 30 (c* 7.4, preset 7.4): lock %0d, shift %0d", lock_cycle, shift_cycle));
        $display("closed loop c* 7.40 preset 7.40: shift %0d, lock %0d", shift_cycle, lock_cycle);
        check(gear && lock, "tracking gear and lock at cycle 64");
        check(!dut.u_lf.therm[14], "count stays below 15 near code 7");

        // --- fallback: 24 equal signs in tracking return to acquisition, lock drops
        cycle_open(1'b0);
        for (int k = 0; k < 24; k++) cycle_open(1'b1);     // 23 ones registered
        check(gear == 1'b1, "23 equal signs: still tracking");
        cycle_open(1'b1);                                  // the 24th
        check(gear == 1'b0 && lock == 1'b0, "24 equal signs: acquisition gear, lock 0");

        // --- second closed loop at another code and the other sign of phase error
        loop_en = 1'b0;
        cycle_open(1'b0);
        closed_loop(11.6, 11.6, -100.0);
        check(lock_cycle >= 0 && lock_cycle <= 30,
              $sformatf("tracking lock by cycle 30 (c* 11.6, -100 ps): lock %0d, shift %0d", lock_cycle, shift_cycle));
        $display("closed loop c* 11.60 preset 11.60, -100 ps: shift %0d, lock %0d", shift_cycle, lock_cycle);

        // --- integral clamps at 0 (tracking, bb = 0 held below 24 signs, repeated)
        loop_en = 1'b0;
        ovr_int = 12'd3;
        cycle_open(1'b0);
        loop_en = 1'b1;
        cycle_open(1'b0); cycle_open(1'b1);           // slew ends on the sign change
        for (int k = 0; k < 6; k++) cycle_open(1'b0); // settle, shift (adds -41: clamps)
        check(gear == 1'b1 && integ == 12'd0, $sformatf("integral clamps at 0 at the shift: %0d", integ));
        check(count_of(therm) == 0, "count 0 at integral 0");

        $display("%0d passed, %0d failed", npass, nfail);
        $finish;
    end
endmodule
