* loop: the whole IP at constant codes, ring and divider released by the bench: the time from the
* release to div's first rising edge
.include @HEADER@
.param vtmis=0
.option method=trap rshunt=1e12 @SOLVER@
.include @NETLIST@
.include @KIT@
@PARENTS@

Vip vip 0 pwl(0 0 0.2n {vdd})
Xip vip 0 @IP_PORTS@ saatick
@CODES@
Vrst ring_rst 0 pwl(0 {vdd} @T_REL@ {vdd} @T_REL_END@ 0)
Vdrst div_rst 0 pwl(0 {vdd} @T_REL@ {vdd} @T_REL_END@ 0)
Vdis clk_dis 0 0
Vret clk_retain 0 {vdd}

* reference (it clocks the StrongARM, whose kickback reaches div) and the PHY's first buffer
.include @REFSRC@
Rref refsrc ref_in {50*rscale}
Cref ref_in 0 {10f*cscale}
Vphy vphy 0 pwl(0 0 0.2n {vdd})
Xphy 0 vphy clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}

.control
set noaskquit
set wr_singlescale
save v(div) v(fb) v(ref_clk)
tran 1p @TSTOP@ 0 @TMAX@ uic
wrdata @OUT@ v(div) v(fb) v(ref_clk)
quit
.endc
.end
