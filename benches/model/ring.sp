* model: the ring against the tdac's input current (tdac at count 8 fed with an ideal icomp, so that
* ictrl carries the DAC's real output load), with its loads (retention stage released, outbuf, PHY
* buffer, divider at N = 8): frequency, duty, release-to-first-edge latency, fb-to-div and
* fb-to-clk_out delays. par.inc sets icomp, tstop and ret (1: retention stage holding).
.include env.inc
.include par.inc
.option noopiter rshunt=1e12 klu
* klu: a held-ring op that fails (ss_cold, ff_cold) fails in seconds, not a minute; same results

.csparam thold_run={thold}
.csparam redop_run={redop}
Vvdd vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} {20p+thold} {vdd} {25p+thold} 0)
Vdis clk_dis 0 0
Vret clk_retain 0 {ret*vdd}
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
Iic vdd icomp dc {icomp}
Vprs prop_s 0 0
Vprl prop_l 0 0
Xtdac vdd 0 icomp 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd prop_s prop_l ictrl_d tdac
Vim ictrl ictrl_d 0
* the recentring bank at mid-code (rc.inc), where the netlist has it: its drains load ictrl too
.param rcc=128 vddrun={vdd}
.include rc.inc
* held start from the reduced operating point: its node voltages pinned for 0.2 ns
.include pin.inc
.control
set noaskquit
set wr_singlescale
if redop_run > 0
  op
  echo ictrl_dc $&i(Vim)
  print all
  quit
end
* from the operating point with the ring held; where it does not converge (par.inc: thold > 0),
* held for thold from the reduced operating point (pin.inc), or from zero while the DACs settle
if thold_run > 0
  tran 1p $&tstop_run 0 2p uic
else
  op
  let nv = 0
  let nv = length(i(Vim))
  if nv = 0
    quit
  end
  echo ictrl_dc $&i(Vim)
  tran 1p $&tstop_run 0 2p
end
wrdata ring.txt v(fb) v(div) v(clk_out) v(xosc.fbx) v(xosc.clko) i(Vim)
quit
.endc
.csparam tstop_run={tstop}
.end
