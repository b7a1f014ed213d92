`timescale 1ps/1fs
module saatick_am (
    input  real         vdd,
    input  real         vss,
    input  logic        ref_in,
    output logic        clk_out,
    input  logic [1:0]  rng,
    input  logic [7:0]  band,
    input  logic [14:0] therm,
    input  logic        prop_en_s,
    input  logic        prop_en_l,
    input  logic [7:0]  rc,
    input  logic        ring_rst,
    input  logic        clk_dis,
    input  logic        clk_retain,
    input  logic        div_rst,
    input  logic [2:0]  p,
    output logic        ref_clk,
    output logic        bb,
    output logic        div,
    output logic        fb,
    input  real         temp
);
    real  ibase, itdac, irc, ictrl, supply;
    real  ret_rise, ret_fall;
    logic sa_p, fbx, clko;
    logic prop_s, prop_l;

    initial begin
        ret_rise = am_params::get("ret_rise_ps");
        ret_fall = am_params::get("ret_fall_ps");
    end

    assign ictrl  = itdac + irc;
    assign supply = vdd - vss;

    // proportional units: kit AND2 cells, bb gated by the logic's enables
    assign prop_s = bb & prop_en_s;
    assign prop_l = bb & prop_en_l;

    // oscillator current: bias -> band DAC -> thermometer DAC (+ recentring bank) -> ring
    banddac_am u_band (.rng(rng), .band(band), .ibase_ua(ibase));
    tdac_am    u_tdac (.ibase_ua(ibase), .therm(therm), .prop_s(prop_s), .prop_l(prop_l), .ictrl_ua(itdac));
    rcdac_am   u_rc   (.ibase_ua(ibase), .rc(rc), .irc_ua(irc));

    // osc: ring, buffer copy, retention stage, output buffer
    ring_am    u_ring (.ictrl_ua(ictrl), .ring_rst(ring_rst), .clk_dis(clk_dis), .clk_retain(clk_retain),
                       .vdd(supply), .temp(temp), .fb(fb));
    outbuf_am  u_fbb  (.in(fb), .out(fbx));
    cgate_am   u_ret  (.in(fbx), .en_n(clk_retain), .hold(ring_rst),
                       .d_rise_ps(ret_rise), .d_fall_ps(ret_fall), .d_start_ps(ret_rise), .out(clko));
    outbuf_am  u_out  (.in(clko), .out(clk_out));

    // feedback divider
    divider_am u_div  (.in(fb), .p(p), .rst(div_rst), .div(div));

    // reference receiver, bang-bang detector, retiming flop
    refbuf_am    u_ref (.in(ref_in), .out(ref_clk));
    strongarm_am u_sa  (.clk(ref_clk), .inp(div), .outp(sa_p));
    retime_am    u_rt  (.clk(ref_clk), .d(sa_p), .qn(bb));

    // invariants
    inv_am u_inv (.clk_out(clk_out), .clk_retain(clk_retain), .ref_clk(ref_clk),
                  .rng(rng), .band(band), .p(p), .ring_rst(ring_rst), .div_rst(div_rst));
endmodule
