.subckt saatick vdd vss ref_in clk_out
+ rng1 rng0 band7 band6 band5 band4 band3 band2 band1 band0
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3
+ therm2 therm1 therm0 prop_en_s prop_en_l
+ rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0
+ ring_rst clk_dis clk_retain div_rst p2 p1 p0
+ ref_clk bb div fb

* OSCILLATOR CURRENT
Xbias vdd vss rng1_buf rng0_buf iref bias
Xband vdd vss iref band7_buf band6_buf band5_buf band4_buf band3_buf band2_buf band1_buf band0_buf icomp banddac
Xtdac vdd vss icomp therm14_buf therm13_buf therm12_buf therm11_buf therm10_buf therm9_buf therm8_buf therm7_buf therm6_buf therm5_buf
+ therm4_buf therm3_buf therm2_buf therm1_buf therm0_buf prop_s prop_l ictrl tdac
Xrc vdd vss icomp rc7_buf rc6_buf rc5_buf rc4_buf rc3_buf rc2_buf rc1_buf rc0_buf ictrl rcdac

* OSCILLATOR AND OUTPUT
Xosc vdd vss ictrl ring_rst_buf clk_dis_buf clk_retain fb clk_out osc

* FEEDBACK DIVIDER
Xdiv vdd vss fb p2_buf p1_buf p0_buf div_rst_buf div divb divider

* REFERENCE AND BANG-BANG DETECTOR
Xref vdd vss ref_in ref_clk refbuf
Xsa vdd vss ref_clk div divb sa_p sa_n strongarm
Xrt vdd vss ref_clk sa_p bb retime

* PROPORTIONAL UNITS
* bb reaches the units through one kit gate, half a cycle after the sample. The enables are
* flops of the rising edge and bb moves on the falling edge, so the AND never sees both move.
Xps vss vdd prop_en_s bb prop_s AND2x2_ASAP7_75t_R
Xpl vss vdd prop_en_l bb prop_l AND2x2_ASAP7_75t_R

* CODE BUFFERS
* The kit's smallest buffer on every code from the logic, so a block sees a real edge.
Xb_rng1 vss vdd rng1 rng1_buf HB1xp67_ASAP7_75t_R
Xb_rng0 vss vdd rng0 rng0_buf HB1xp67_ASAP7_75t_R
Xb_band7 vss vdd band7 band7_buf HB1xp67_ASAP7_75t_R
Xb_band6 vss vdd band6 band6_buf HB1xp67_ASAP7_75t_R
Xb_band5 vss vdd band5 band5_buf HB1xp67_ASAP7_75t_R
Xb_band4 vss vdd band4 band4_buf HB1xp67_ASAP7_75t_R
Xb_band3 vss vdd band3 band3_buf HB1xp67_ASAP7_75t_R
Xb_band2 vss vdd band2 band2_buf HB1xp67_ASAP7_75t_R
Xb_band1 vss vdd band1 band1_buf HB1xp67_ASAP7_75t_R
Xb_band0 vss vdd band0 band0_buf HB1xp67_ASAP7_75t_R
Xb_therm14 vss vdd therm14 therm14_buf HB1xp67_ASAP7_75t_R
Xb_therm13 vss vdd therm13 therm13_buf HB1xp67_ASAP7_75t_R
Xb_therm12 vss vdd therm12 therm12_buf HB1xp67_ASAP7_75t_R
Xb_therm11 vss vdd therm11 therm11_buf HB1xp67_ASAP7_75t_R
Xb_therm10 vss vdd therm10 therm10_buf HB1xp67_ASAP7_75t_R
Xb_therm9 vss vdd therm9 therm9_buf HB1xp67_ASAP7_75t_R
Xb_therm8 vss vdd therm8 therm8_buf HB1xp67_ASAP7_75t_R
Xb_therm7 vss vdd therm7 therm7_buf HB1xp67_ASAP7_75t_R
Xb_therm6 vss vdd therm6 therm6_buf HB1xp67_ASAP7_75t_R
Xb_therm5 vss vdd therm5 therm5_buf HB1xp67_ASAP7_75t_R
Xb_therm4 vss vdd therm4 therm4_buf HB1xp67_ASAP7_75t_R
Xb_therm3 vss vdd therm3 therm3_buf HB1xp67_ASAP7_75t_R
Xb_therm2 vss vdd therm2 therm2_buf HB1xp67_ASAP7_75t_R
Xb_therm1 vss vdd therm1 therm1_buf HB1xp67_ASAP7_75t_R
Xb_therm0 vss vdd therm0 therm0_buf HB1xp67_ASAP7_75t_R
Xb_rc7 vss vdd rc7 rc7_buf HB1xp67_ASAP7_75t_R
Xb_rc6 vss vdd rc6 rc6_buf HB1xp67_ASAP7_75t_R
Xb_rc5 vss vdd rc5 rc5_buf HB1xp67_ASAP7_75t_R
Xb_rc4 vss vdd rc4 rc4_buf HB1xp67_ASAP7_75t_R
Xb_rc3 vss vdd rc3 rc3_buf HB1xp67_ASAP7_75t_R
Xb_rc2 vss vdd rc2 rc2_buf HB1xp67_ASAP7_75t_R
Xb_rc1 vss vdd rc1 rc1_buf HB1xp67_ASAP7_75t_R
Xb_rc0 vss vdd rc0 rc0_buf HB1xp67_ASAP7_75t_R
Xb_p2 vss vdd p2 p2_buf HB1xp67_ASAP7_75t_R
Xb_p1 vss vdd p1 p1_buf HB1xp67_ASAP7_75t_R
Xb_p0 vss vdd p0 p0_buf HB1xp67_ASAP7_75t_R
* ring_rst holds both gating stages (80 fins of gate: hold, AOI and pull-down in each). Behind
* an HB1xp67 its edge took about 60 ps, and a hold raised while the ring ran at full codes stopped
* the transient mid-edge (doc/failures/glitch-ring-hold-slow-edge.md); BUFx4f gives it a sharp edge.
Xb_ring_rst vss vdd ring_rst ring_rst_buf BUFx4f_ASAP7_75t_R
* Below a supply of about 0.4 V no kit cell drives its reset value, and at the cold corners the
* ring and outbuf put clk_out above 10 % of vdd on a supply ramp (doc/failures/
* glitch-power-up-cold-ramp.md, review 4-17); the power-on hold pulls ring_rst_buf to the supply
* until the supply is up, whatever the logic drives.
Xpor vdd vss ring_rst_buf por
Xb_clk_dis vss vdd clk_dis clk_dis_buf HB1xp67_ASAP7_75t_R
* clk_retain has no buffer here: the clock-stop path's last flop (clocked by fb itself) drives the
* retention stage's en_n (24 fins) directly, so that fb's rise to en_n stays inside the 35 to 105 ps
* window at the slow corners; behind an HB1xp67 it took 139 to 157 ps there and cut the first
* pulse after a restart (doc/failures/glitch-stop-path-delay.md).
Xb_div_rst vss vdd div_rst div_rst_buf HB1xp67_ASAP7_75t_R

* WIRE LOAD
Cw_iref iref vss {cwire*cscale}
Cw_icomp icomp vss {cwire*cscale}
Cw_div div vss {cwire*cscale}
Cw_divb divb vss {cwire*cscale}
Cw_ref_clk ref_clk vss {cwire*cscale}
Cw_sa_p sa_p vss {cwire*cscale}
Cw_bb bb vss {cwire*cscale}
Cw_prop_s prop_s vss {cwire*cscale}
Cw_prop_l prop_l vss {cwire*cscale}
Cw_rng1_buf rng1_buf vss {cwire*cscale}
Cw_rng0_buf rng0_buf vss {cwire*cscale}
Cw_band7_buf band7_buf vss {cwire*cscale}
Cw_band6_buf band6_buf vss {cwire*cscale}
Cw_band5_buf band5_buf vss {cwire*cscale}
Cw_band4_buf band4_buf vss {cwire*cscale}
Cw_band3_buf band3_buf vss {cwire*cscale}
Cw_band2_buf band2_buf vss {cwire*cscale}
Cw_band1_buf band1_buf vss {cwire*cscale}
Cw_band0_buf band0_buf vss {cwire*cscale}
Cw_therm14_buf therm14_buf vss {cwire*cscale}
Cw_therm13_buf therm13_buf vss {cwire*cscale}
Cw_therm12_buf therm12_buf vss {cwire*cscale}
Cw_therm11_buf therm11_buf vss {cwire*cscale}
Cw_therm10_buf therm10_buf vss {cwire*cscale}
Cw_therm9_buf therm9_buf vss {cwire*cscale}
Cw_therm8_buf therm8_buf vss {cwire*cscale}
Cw_therm7_buf therm7_buf vss {cwire*cscale}
Cw_therm6_buf therm6_buf vss {cwire*cscale}
Cw_therm5_buf therm5_buf vss {cwire*cscale}
Cw_therm4_buf therm4_buf vss {cwire*cscale}
Cw_therm3_buf therm3_buf vss {cwire*cscale}
Cw_therm2_buf therm2_buf vss {cwire*cscale}
Cw_therm1_buf therm1_buf vss {cwire*cscale}
Cw_therm0_buf therm0_buf vss {cwire*cscale}
Cw_rc7_buf rc7_buf vss {cwire*cscale}
Cw_rc6_buf rc6_buf vss {cwire*cscale}
Cw_rc5_buf rc5_buf vss {cwire*cscale}
Cw_rc4_buf rc4_buf vss {cwire*cscale}
Cw_rc3_buf rc3_buf vss {cwire*cscale}
Cw_rc2_buf rc2_buf vss {cwire*cscale}
Cw_rc1_buf rc1_buf vss {cwire*cscale}
Cw_rc0_buf rc0_buf vss {cwire*cscale}
Cw_p2_buf p2_buf vss {cwire*cscale}
Cw_p1_buf p1_buf vss {cwire*cscale}
Cw_p0_buf p0_buf vss {cwire*cscale}
Cw_clk_retain clk_retain vss {cwire*cscale}
Cw_div_rst_buf div_rst_buf vss {cwire*cscale}
.ends saatick
