* tuning: the whole chain (DACs, ring, divider, loads) released from a held start (@TITLE@)
@SEED@
.include @HEADER@
.param vtmis=@VTMIS@
.option method=trap @OPTS@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/ring.sp
.include @ROOT@/cells/osc.sp
.include @ROOT@/cells/divider.sp
Vvdd vdd 0 {vdd}
* the current chain first, in the order of the operating-point deck, so that a seed draws the
* same offsets for every DAC device and then for the ring's bias head in both decks
Xbias vdd 0 rng1 rng0 iref bias
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp banddac
Cw_iref iref 0 {cwire*cscale}
Cw_icomp icomp 0 {cwire*cscale}
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
@RCDAC@
* held start: ring_rst and div_rst high while the bias settles, released together by one 5 ps edge
Vrst rst 0 pwl(0 {vdd} @THOLD@ {vdd} @TREL@ 0)
Vdis clk_dis 0 0
Xosc vdd 0 ictrl rst clk_dis clk_retain fb clk_out osc
Vret clk_retain 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
* the PHY's first buffer and its wire
Xphy 0 vdd clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}
Vim ictrl ictrl_d 0
Vprs prop_s 0 0
Vprl prop_l 0 0
Vrng1 rng1 0 0
Vrng0 rng0 0 0
Vband7 band7 0 0
Vband6 band6 0 0
Vband5 band5 0 0
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vtherm14 therm14 0 0
Vtherm13 therm13 0 0
Vtherm12 therm12 0 0
Vtherm11 therm11 0 0
Vtherm10 therm10 0 0
Vtherm9 therm9 0 0
Vtherm8 therm8 0 0
Vtherm7 therm7 0 0
Vtherm6 therm6 0 0
Vtherm5 therm5 0 0
Vtherm4 therm4 0 0
Vtherm3 therm3 0 0
Vtherm2 therm2 0 0
Vtherm1 therm1 0 0
Vtherm0 therm0 0 0
@CONTROL@
.end
