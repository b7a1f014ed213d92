* powerup: the whole analog IP on a supply ramp, the logic's reset arriving after it
.include @HEADER@
.param vtmis=0
.option method=trap rshunt=1e12
.include @NETLIST@
.include @KIT@
@PARENTS@

* SUPPLY RAMP
Vip vip 0 pwl(0 0 @T_RAMP@ {vdd})
Xip vip 0 @IP_PORTS@ saatick

* LOGIC OUTPUTS
@LOGIC@

* REFERENCE PIN HELD LOW AND THE PHY'S FIRST BUFFER
Rref ref_in 0 {50*rscale}
Xphy 0 vip clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}

.control
set noaskquit
set wr_singlescale
save v(vip) v(clk_out) v(xip.xosc.por) v(xip.ictrl) v(fb)
tran 1p @TSTOP@ 0 @TMAX@ uic
wrdata @OUT@ v(vip) v(clk_out) v(xip.xosc.por) v(xip.ictrl) v(fb)
quit
.endc
.end
