* loop: the whole transistor IP in its loop, the logic (rtl/saatick_cosim.sv) in d_cosim
.include @HEADER@
.param vtmis=0
.option method=trap rshunt=1e12 @SOLVER@
.include @NETLIST@
.include @KIT@
@PARENTS@

* the IP's supply, measured (the PHY's buffer and the reference driver are supplied apart)
Vip vip 0 pwl(0 0 0.2n {vdd})
Vhi hi 0 {vdd}
Vlo lo 0 0
Xip vip 0 @IP_PORTS@ saatick
@RC_TIE@

* the ring and the divider released by the bench (the phase of div's first edge), not by the logic;
* the release is set at the hold, once the latency run has measured it
Vrst ring_rst 0 pwl(0 {vdd} @T_HOLD_END@ {vdd} @T_REL@ {vdd} @T_REL_END@ 0)
Vdrst div_rst 0 pwl(0 {vdd} @T_HOLD_END@ {vdd} @T_REL@ {vdd} @T_REL_END@ 0)
Vstop stop_req 0 0
Vrstn rst_n 0 pwl(0 {vdd} @T_RSTN_FALL@ {vdd} @T_RSTN_FALL_END@ 0 @T_RSTN@ 0 @T_RSTN_END@ {vdd})
Vgo go 0 pwl(0 0 @T_GO@ 0 @T_GO_END@ {vdd})

* reference: 0 to vdd trapezoids, 50 ps edges, through 50 ohm with 10 fF at the pin
.include @REFSRC@
Rref refsrc ref_in {50*rscale}
Cref ref_in 0 {10f*cscale}

* the PHY's first buffer and 2 fF at clk_out
Vphy vphy 0 pwl(0 0 0.2n {vdd})
Xphy 0 vphy clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}

* the logic: inputs through 1 ps bridges, constant preset bits, outputs 20 ps after them (the kit's
* flops: 20 to 50 ps; at 1 ps and at 5 ps the step collapsed at loop cycle 0 as the codes moved:
* doc/failures/loop-cosim-step-collapse.md, loop-corner-aborts.md), 10 ps edges
abr_in [@DIN_A@] [@DIN_D@] adcb
actrl [@DIN_D@] [@DOUT_D@] ctrl
abr_out [@DRIVE_D@] [@DRIVE_A@] dacb
abr_obs [@OBS_D@] [@OBS_A@] dacb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0.1f t_rise=10p t_fall=10p
.model ctrl d_cosim simulation="@COSIM@" delay=20p

* observation: thermometer count, integral word (4.8) and recentring code as voltages in units
Bcnt a_cnt 0 V = (@CNT_SUM@)/{vdd}
Bint a_int 0 V = (@INT_SUM@)/{vdd}/256
Brc a_rc 0 V = (@RC_SUM@)/{vdd}

.control
set noaskquit
set wr_singlescale
save @SAVE@
* the hold: the rest comes on stdin (alter the release, resume, rusage, wrdata, quit)
stop when time > @T_HOLD@
tran 1p @TSTOP@ 0 @TMAX@ uic
echo hold reached
.endc
.end
