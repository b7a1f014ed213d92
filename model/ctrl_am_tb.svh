    logic        stop_req = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic [7:0]  reg_rdata;
    logic [14:0] therm;
    logic        prop_en_s, prop_en_l;
    logic [7:0]  rc;
    logic [1:0]  rng;
    logic [7:0]  band;
    logic [2:0]  p;
    logic        ring_rst, clk_dis, clk_retain, div_rst, lock, gear;
    logic [11:0] integ;
    logic [3:0]  state;


    // analog model
    logic clk_out, ref_clk, bb, div, fb;
    real  vdd, vss = 0.0, temp;

    // the logic's own delays (second review, case 2-4): every output a clock-to-output after its
    // edge, div reaching the logic late by the rest of the search decision's lag (saatick_pkg)
    localparam real T_CQ  = 50.0;
    localparam real T_DIV = real'(saatick_pkg::LOGIC_DELAY_PS) - T_CQ;
    logic [14:0] therm_a = '1;
    logic        prop_en_s_a = 1'b0, prop_en_l_a = 1'b0;
    logic [7:0]  rc_a = 8'd128;
    logic [1:0]  rng_a = 2'd3;
    logic [7:0]  band_a = 8'hFF;
    logic [2:0]  p_a = 3'd0;
    logic        ring_rst_a = 1'b1, clk_dis_a = 1'b0, clk_retain_a = 1'b1, div_rst_a = 1'b1;
    logic        div_l = 1'b0;

    `AM_DELAY(d_therm, therm_a)
    `AM_DELAY(d_ps, prop_en_s_a)
    `AM_DELAY(d_pl, prop_en_l_a)
    `AM_DELAY(d_rc, rc_a)
    `AM_DELAY(d_rng, rng_a)
    `AM_DELAY(d_band, band_a)
    `AM_DELAY(d_p, p_a)
    `AM_DELAY(d_rr, ring_rst_a)
    `AM_DELAY(d_cd, clk_dis_a)
    `AM_DELAY(d_cr, clk_retain_a)
    `AM_DELAY(d_dr, div_rst_a)
    `AM_DELAY(d_div, div_l)
    always @(therm)      `AM_SCHED(d_therm, therm, T_CQ)
    always @(prop_en_s)  `AM_SCHED(d_ps, prop_en_s, T_CQ)
    always @(prop_en_l)  `AM_SCHED(d_pl, prop_en_l, T_CQ)
    always @(rc)         `AM_SCHED(d_rc, rc, T_CQ)
    always @(rng)        `AM_SCHED(d_rng, rng, T_CQ)
    always @(band)       `AM_SCHED(d_band, band, T_CQ)
    always @(p)          `AM_SCHED(d_p, p, T_CQ)
    always @(ring_rst)   `AM_SCHED(d_rr, ring_rst, T_CQ)
    always @(clk_dis)    `AM_SCHED(d_cd, clk_dis, T_CQ)
    always @(clk_retain) `AM_SCHED(d_cr, clk_retain, T_CQ)
    always @(div_rst)    `AM_SCHED(d_dr, div_rst, T_CQ)
    always @(div)        `AM_SCHED(d_div, div, T_DIV)

    saatick_ctrl u_ctrl (
        .ref_clk, .rst_n, .bb, .div(div_l), .fb, .stop_req, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .therm, .prop_en_s, .prop_en_l, .rc, .rng, .band, .p, .ring_rst, .clk_dis, .clk_retain, .div_rst,
        .lock, .gear, .integ, .state
    );

    saatick_am u_am (
        .vdd, .vss, .ref_in, .clk_out, .rng(rng_a), .band(band_a), .therm(therm_a), .prop_en_s(prop_en_s_a),
        .prop_en_l(prop_en_l_a), .rc(rc_a), .ring_rst(ring_rst_a), .clk_dis(clk_dis_a), .clk_retain(clk_retain_a),
        .div_rst(div_rst_a), .p(p_a), .ref_clk, .bb, .div, .fb, .temp
    );

    // register map (rtl/regs.sv)
    localparam logic [3:0] A_CTRL = 4'd0, A_STATUS = 4'd1, A_BAND = 4'd2, A_THERM = 4'd3,
                           A_GAINS = 4'd4, A_LOCKCFG = 4'd5, A_OVR = 4'd6;
    localparam int ST_LOCK = 0, ST_LOL = 1, ST_REFLOST = 2, ST_STOPPED = 3, ST_REGERR = 4,
                   ST_SRCHERR = 5, ST_GEAR = 6, ST_BUSY = 7;
    localparam logic [7:0] EN = 8'h10, SLEEP = 8'h20, AUTO = 8'h40;

    task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
        @(negedge ref_clk);
        reg_addr  = a;
        reg_wdata = d;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    // read without a reference edge (rdata is combinational)
    task automatic peek(input logic [3:0] a, output logic [7:0] d);
        reg_addr = a;
        #1;
        d = reg_rdata;
    endtask

    task automatic cycles(input int k);
        repeat (k) @(posedge ref_clk);
    endtask

    // first rise of lock within k reference cycles; 0 when it never came
    task automatic wait_lock(input int k, output bit got);
        got = 0;
        for (int i = 0; i < k; i++) begin
            @(posedge ref_clk);
            if (lock === 1'b1) begin
                got = 1;
                break;
            end
        end
    endtask

    // lock held through k reference cycles
    task automatic hold_lock(input int k, output bit held);
        held = 1;
        for (int i = 0; i < k; i++) begin
            @(posedge ref_clk);
            if (lock !== 1'b1) held = 0;
        end
    endtask
