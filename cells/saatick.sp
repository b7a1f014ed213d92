* saatick: the whole analog IP (parent). Leaf instances and the wire loads of the nets between
* them; the logic (saatick_ctrl) is outside, in d_cosim in the benches. Ports after vdd vss:
*   ref_in      reference pin (the bench drives it through 50 ohm with 10 fF at the pin)
*   clk_out     clock to the PHY's first buffer (the bench loads it with BUFx12f and 2 fF)
*   rng1 rng0 band7..band0 therm14..therm0 prop_s prop_l   oscillator codes from the logic
*   rc7..rc0    recentring code (rcdac), 128 during the search and at lock
*   ring_rst clk_dis clk_retain div_rst p2 p1 p0           sequence controls from the logic
*   ref_clk bb div fb                                      to the logic (and observed by benches)
.subckt saatick vdd vss ref_in clk_out
+ rng1 rng0 band7 band6 band5 band4 band3 band2 band1 band0
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3
+ therm2 therm1 therm0 prop_s prop_l
+ rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0
+ ring_rst clk_dis clk_retain div_rst p2 p1 p0
+ ref_clk bb div fb
* oscillator current path: bias -> band DAC -> thermometer DAC and recentring DAC -> ring
Xbias vdd vss rng1 rng0 iref bias
Xband vdd vss iref band7 band6 band5 band4 band3 band2 band1 band0 icomp banddac
Xtdac vdd vss icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl tdac
Xrc vdd vss icomp rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0 ictrl rcdac
* oscillator: ring, retention stage (fed through a buffer) and output buffer
Xosc vdd vss ictrl ring_rst clk_dis clk_retain fb clk_out osc
* feedback divider N = 8 + p
Xdiv vdd vss fb p2 p1 p0 div_rst div divb divider
* reference receiver, bang-bang detector and its falling-edge retiming flop (bb = 1: up)
Xref vdd vss ref_in ref_clk refbuf
Xsa vdd vss ref_clk div divb sa_p sa_n strongarm
Xrt vdd vss ref_clk sa_p bb retime
* wire loads of the nets between blocks (the ring's and the retention stage's own nets carry
* cwire_osc inside their cells and in osc; the ring carries fb and ictrl)
Cw_iref iref vss {cwire*cscale}
Cw_icomp icomp vss {cwire*cscale}
Cw_div div vss {cwire*cscale}
Cw_divb divb vss {cwire*cscale}
Cw_refclk ref_clk vss {cwire*cscale}
Cw_sap sa_p vss {cwire*cscale}
Cw_bb bb vss {cwire*cscale}
.ends saatick
