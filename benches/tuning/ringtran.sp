* tuning: ring, divider and loads released from a held start (@TITLE@)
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
* held start: ring_rst and div_rst high while the bias settles, released together by one 5 ps edge
Vrst rst 0 pwl(0 {vdd} @THOLD@ {vdd} @TREL@ 0)
Vdis clk_dis 0 0
* the oscillator first: a seed gives the ring the same offsets in every deck
Xosc vdd 0 ictrl rst clk_dis clk_retain fb clk_out osc
Vret clk_retain 0 @RETAIN@
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
* the PHY's first buffer and its wire
Xphy 0 vdd clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}
* ictrl sunk by a replica of the DAC's output stage fed with an ideal icomp: ictrl carries the
* DAC's real load (an ideal current sink read f 0.05 to 0.11 % high)
Iic vdd icomp dc @ICOMP@
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
@RCDAC@
Vim ictrl ictrl_d 0
Vprs prop_s 0 0
Vprl prop_l 0 0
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
