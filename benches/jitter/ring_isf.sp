* ring impulse sensitivity: free-running oscillator, small charge kicks at its five nodes, then two bias steps
.include @HEADER@
.param vtmis=0
.option method=trap
.include @NETLIST@
.include @CELLS@/ring.sp
.include @CELLS@/osc.sp
.include ring_isf.inc
Vvdd vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 20p {vdd} 25p 0)
Vdis clk_dis 0 0
Vret clk_retain 0 0
* tdac sink: ictrl, stepped by dictrl in the first bias step
Iict ictrl 0 pwl(0 {ictrl} {tsa} {ictrl} {tsa+5p} {ictrl+dictrl} {tsb} {ictrl+dictrl} {tsb+5p} {ictrl})
* second bias step: current into the NMOS starving bias line
Istn 0 xosc.ictrl_n pwl(0 0 {tsb} 0 {tsb+5p} {distn} {tsc} {distn} {tsc+5p} 0)
Xosc vdd 0 ictrl rst clk_dis clk_retain fb clk_out osc
* the divider's load on fb: its first 2/3 cell, dividing by 2
Xc0 vdd 0 fb dv0 vdd dm0 0 0 tspc23
Cphy clk_out 0 {2f*cscale}
* charge kicks into each node: tw wide, one every tper, node k from tk_k, none after tkoff
Vkg kgate 0 pwl(0 1 {tkoff} 1 {tkoff+1p} 0)
Vkp1 kp1 0 pulse(0 {ik} {tk1} 1p 1p {tw} {tper})
Vkp2 kp2 0 pulse(0 {ik} {tk2} 1p 1p {tw} {tper})
Vkp3 kp3 0 pulse(0 {ik} {tk3} 1p 1p {tw} {tper})
Vkp4 kp4 0 pulse(0 {ik} {tk4} 1p 1p {tw} {tper})
Vkp5 kp5 0 pulse(0 {ik} {tk5} 1p 1p {tw} {tper})
Bk1 0 xosc.xring.n1 i=v(kp1)*v(kgate)
Bk2 0 xosc.xring.n2 i=v(kp2)*v(kgate)
Bk3 0 xosc.xring.n3 i=v(kp3)*v(kgate)
Bk4 0 xosc.xring.n4 i=v(kp4)*v(kgate)
Bk5 0 fb i=v(kp5)*v(kgate)
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5p @TSTOP@ 0 @TMAX@ uic
wrdata ring_isf.txt v(fb) v(xosc.xring.n1) v(xosc.xring.n2) v(xosc.xring.n3) v(xosc.xring.n4) v(xosc.ictrl_n) v(xosc.ictrl_p)
quit
.endc
.end
