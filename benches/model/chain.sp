* model: the whole oscillator path at fixed codes (bias, banddac, tdac, rcdac, ring, retention
* stage, outbuf, PHY buffer, divider at N = 8) at a supply, temperature and maximum step of par.inc:
* frequency
.include env.inc
.include par.inc
.option noopiter rshunt=1e12 klu
* klu: a held-ring op that fails (ss_cold, ff_cold) fails in seconds, not a minute; same results

.csparam thold_run={thold}
.csparam redop_run={redop}
.csparam tstop_run={tstop}
.csparam tmax_run={tmax}
.csparam temp_run={temprun}
Vvdd vdd 0 {vddrun}
Vrst rst 0 pwl(0 {vddrun} {20p+thold} {vddrun} {25p+thold} 0)
Vdis clk_dis 0 0
Vret clk_retain 0 0
Vrng1 rng1 0 {vddrun*(floor(rngc/2)-2*floor(rngc/4))}
Vrng0 rng0 0 {vddrun*(rngc-2*floor(rngc/2))}
Vband7 band7 0 {vddrun*(floor(bandc/128)-2*floor(bandc/256))}
Vband6 band6 0 {vddrun*(floor(bandc/64)-2*floor(bandc/128))}
Vband5 band5 0 {vddrun*(floor(bandc/32)-2*floor(bandc/64))}
Vband4 band4 0 {vddrun*(floor(bandc/16)-2*floor(bandc/32))}
Vband3 band3 0 {vddrun*(floor(bandc/8)-2*floor(bandc/16))}
Vband2 band2 0 {vddrun*(floor(bandc/4)-2*floor(bandc/8))}
Vband1 band1 0 {vddrun*(floor(bandc/2)-2*floor(bandc/4))}
Vband0 band0 0 {vddrun*(bandc-2*floor(bandc/2))}
Vtherm0 therm0 0 {vddrun*(cnt>0.5)}
Vtherm1 therm1 0 {vddrun*(cnt>1.5)}
Vtherm2 therm2 0 {vddrun*(cnt>2.5)}
Vtherm3 therm3 0 {vddrun*(cnt>3.5)}
Vtherm4 therm4 0 {vddrun*(cnt>4.5)}
Vtherm5 therm5 0 {vddrun*(cnt>5.5)}
Vtherm6 therm6 0 {vddrun*(cnt>6.5)}
Vtherm7 therm7 0 {vddrun*(cnt>7.5)}
Vtherm8 therm8 0 {vddrun*(cnt>8.5)}
Vtherm9 therm9 0 {vddrun*(cnt>9.5)}
Vtherm10 therm10 0 {vddrun*(cnt>10.5)}
Vtherm11 therm11 0 {vddrun*(cnt>11.5)}
Vtherm12 therm12 0 {vddrun*(cnt>12.5)}
Vtherm13 therm13 0 {vddrun*(cnt>13.5)}
Vtherm14 therm14 0 {vddrun*(cnt>14.5)}
Vprs prop_s 0 0
Vprl prop_l 0 0
Xbias vdd 0 rng1 rng0 iref bias
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp banddac
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
Vim ictrl ictrl_d 0
.include rc.inc
Xosc vdd 0 ictrl rst clk_dis clk_retain fb clk_out osc
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
* redop = 1: the operating point without divider and PHY buffer (ss_cold, ff_cold: the whole deck's fails)
.if (redop == 0)
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
Xphy 0 vdd clk_out phy_y BUFx12f_ASAP7_75t_R
.endif
Cphy clk_out 0 {2f*cscale}
* held start from the reduced operating point: its node voltages pinned for 0.2 ns
.include pin.inc
.control
set noaskquit
set wr_singlescale
option temp=$&temp_run
if redop_run > 0
  op
  echo ictrl_dc $&i(Vim)
  print all
  quit
end
if thold_run > 0
  tran 1p $&tstop_run 0 $&tmax_run uic
  meas tran irel find i(Vim) at=$&thold_run
  echo ictrl_rel $&irel
else
  tran 1p $&tstop_run 0 $&tmax_run
end
wrdata chain.txt v(fb)
quit
.endc
.end
