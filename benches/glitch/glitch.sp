* glitch: oscillator, retention stage, output buffer and clock-stop path (@TITLE@)
@SEED@
.include @HEADER@
.param vtmis=@VTMIS@
.option method=trap rshunt=1e12
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/ring.sp
.include @ROOT@/cells/osc.sp
.include @ROOT@/cells/divider.sp

* SUPPLY
Vvdd vdd 0 pwl(0 0 @T_RAMP@ {vdd})

* CURRENT CHAIN
* in the order of the tuning decks, so that a seed draws the same offsets for the same devices
Xbias vdd 0 rng1_b rng0_b iref bias
Xband vdd 0 iref band7_b band6_b band5_b band4_b band3_b band2_b band1_b band0_b icomp banddac
Cw_iref iref 0 {cwire*cscale}
Cw_icomp icomp 0 {cwire*cscale}
Xtdac vdd 0 icomp therm14_b therm13_b therm12_b therm11_b therm10_b therm9_b therm8_b therm7_b
+ therm6_b therm5_b therm4_b therm3_b therm2_b therm1_b therm0_b prop_s prop_l ictrl tdac
Xrc vdd 0 icomp rc7_b rc6_b rc5_b rc4_b rc3_b rc2_b rc1_b rc0_b ictrl rcdac
Vprs prop_s 0 0
Vprl prop_l 0 0

* OSCILLATOR, DIVIDER AND THE PHY'S FIRST BUFFER
Xosc vdd 0 ictrl ring_rst_b clk_dis_b clk_retain_b fb clk_out osc
Xdiv vdd 0 fb p2_b p1_b p0_b div_rst_b div divb divider
Cw_div div 0 {cwire*cscale}
Cw_divb divb 0 {cwire*cscale}
Xphy 0 vdd clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}

* CLOCK-STOP PATH
* The logic's three fb-clocked flops (rtl/clkstop.sv), reset to clk_retain = 1, as kit cells. The
* first two take fb through one buffer of a clock tree; the third is clocked by fb itself and its
* QN drives the retention stage's en_n with no buffer (cells/saatick.sp). The kit's flops give only
* QN, so the third flop takes the inverse of s[1] on D: the inverter sits off the clock-to-output
* path. The flow must keep fb's rise to the retention stage between 35 and 105 ps
* (doc/failures/model-clkstop-window.md); the bench prints this delay as built here.
Xck 0 vdd fb fbk BUFx2_ASAP7_75t_R
Xor 0 vdd retain_req stop_req req OR2x2_ASAP7_75t_R
Xs1 0 vdd fbk req vdd rst_n s1n DFFASRHQNx1_ASAP7_75t_R
Xs2 0 vdd fbk s1n rst_n vdd s2n DFFASRHQNx1_ASAP7_75t_R
Xi3 0 vdd s2n s2i INVx1_ASAP7_75t_R
Xs3 0 vdd fb s2i rst_n vdd clk_retain DFFASRHQNx1_ASAP7_75t_R
Cw_fbk fbk 0 {cwire*cscale}
Cw_req req 0 {cwire*cscale}
Cw_s1n s1n 0 {cwire*cscale}
Cw_s2n s2n 0 {cwire*cscale}
Cw_s2i s2i 0 {cwire*cscale}
Cw_ret clk_retain 0 {cwire*cscale}

* LOGIC OUTPUTS
* The logic's flops at the reference rate, as the sequencer moves them. The controls and
* clk_retain pass the top's own buffers (the cells named in cells/saatick.sp), and ring_rst the
* top's power-on hold (por); the codes are sources with 10 ps edges, as in the tuning decks, because
* they move only under retention with the ring held.
@BUFFERS@
@CODES@

* STOP REQUEST
* stop_req toggles a set delay after a rise of fb, at the first rise after its arm edge, so each
* edge lands at a chosen phase of the ring whatever its frequency
Afb [fb] [fbd] fbbridge
.model fbbridge adc_bridge(in_low={0.499*vdd} in_high={0.501*vdd} rise_delay=1e-12 fall_delay=1e-12)
Aarm [@ARMS@] armsrc
.model armsrc d_source(input_file="@ARMFILE@")
@FLOPS@
Axor [@QS@] stopd xorall
.model xorall d_xor(rise_delay=1e-12 fall_delay=1e-12)
Astop [stopd] [stop_req] stopdac
.model stopdac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.control
set noaskquit
set wr_singlescale
set numdgt=10
save @SAVE@
tran 1p @TSTOP@ 0 @TMAX@ uic
wrdata @OUT@ @SAVE@
quit
.endc
.end
