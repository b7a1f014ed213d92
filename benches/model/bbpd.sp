* model: reference receiver, StrongARM and retiming flop. The reference drives ref_in through 50 ohm
* (50 ps edges); div comes through the divider's own output buffer from an ideal edge whose period
* is T_ref + walk, so that its phase against ref_clk walks by `walk` a cycle through the decision
* point. par.inc sets d0 (first div edge against the reference source's edge), walk, ncyc and tmax.
.include env.inc
.include par.inc
.csparam tstop_run={(ncyc+1)*tref}
Vvdd vdd 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
Rref refsrc ref_in {50*rscale}
Cref ref_in 0 {10f*cscale}
Xref vdd 0 ref_in ref_clk refbuf
Vdsrc dsrc 0 pulse(0 {vdd} {1n+25p+d0} 15p 15p {tref/2} {tref+walk})
Xdb vdd 0 dsrc div divb divbuf
Xsa vdd 0 ref_clk div divb sa_p sa_n strongarm
Xrt vdd 0 ref_clk sa_p bb retime
Cw_refclk ref_clk 0 {cwire*cscale}
Cw_div div 0 {cwire*cscale}
Cw_divb divb 0 {cwire*cscale}
Cw_sap sa_p 0 {cwire*cscale}
Cw_bb bb 0 {cwire*cscale}
* tighter tolerances: with the defaults a decision within a few fs of balance stops the run
* (timestep too small at ref_in)
.option gmin=1e-15 abstol=1e-13 vntol=1e-7
* a run that still stops is taken again with opt.inc (gear integration) and a smaller tmax: the
* Schmitt receiver's snap with the StrongARM regenerating beside it can stop trap (ff_cold)
.include opt.inc
.csparam tmax_run={tmax}
.control
set noaskquit
set wr_singlescale
tran 1p $&tstop_run 0 $&tmax_run uic
wrdata bbpd.txt v(ref_in) v(ref_clk) v(div) v(sa_p) v(sa_n) v(bb)
quit
.endc
.end
