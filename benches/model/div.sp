* model: the divider at N = 8 from an ideal clock of period tin (through outbuf for its edges),
* released from reset `rel` before a clock rise: div's delay from the clock's rising edge, its low
* cycles, and whether the first rise after the release is counted.
.include env.inc
.include par.inc
.csparam tstop_run={1n+30*tin}
Vvdd vdd 0 {vdd}
Vin fbs 0 pulse(0 {vdd} {1n+rel-tin} 15p 15p {tin/2-15p} {tin})
Xfb vdd 0 fbs fb outbuf
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.005n 0)
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
Cw_div div 0 {cwire*cscale}
Cw_divb divb 0 {cwire*cscale}
.control
set noaskquit
set wr_singlescale
tran 1p $&tstop_run 0 2p uic
wrdata div.txt v(fb) v(div) v(rst)
quit
.endc
.end
