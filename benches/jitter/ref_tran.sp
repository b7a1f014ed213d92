* reference path in lock: reference pin -> refbuf, ideal fb -> divider, balanced StrongARM
* no operating point (latches with no DC state, doc/failures/bbpd-op-convergence.md): supply ramps from 0
.include @HEADER@
.param vtmis=0
.option method=trap
.include @NETLIST@
.include @CELLS@/divider.sp
.include ref_tran.inc
Vvdd vdd 0 pwl(0 0 0.2n {vdd})
* reference: 0 to vdd trapezoid, 50 ps edges, through 50 ohm with 10 fF at the pin
Vrefsrc refsrc 0 pulse(0 {vdd} {tref} 50p 50p {1/(2*fref)-50p} {1/fref})
Rref refsrc ref_in {50*rscale}
Cref ref_in 0 {10f*cscale}
Xref vdd 0 ref_in ref_clk refbuf
* the ring's output as an ideal clock at N x fref, 20 ps edges
Vfb fb 0 pulse(0 {vdd} {tfb} 20p 20p {1/(2*fvco)-20p} {1/fvco})
Vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+5p} 0)
Vp2 p2 0 {p2*vdd}
Vp1 p1 0 {p1*vdd}
Vp0 p0 0 {p0*vdd}
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
Xsa vdd 0 ref_clk div divb sa_p sa_n strongarm
* a second StrongARM with both inputs at the divider's crossing level: the balanced decision
Vcm cm 0 {vcm}
Xsb vdd 0 ref_clk cm cm sb_p sb_n strongarm
Cw1 ref_clk 0 {cwire*cscale}
Cw2 div 0 {cwire*cscale}
Cw3 divb 0 {cwire*cscale}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5p @TSTOP@ 0 1p uic
wrdata ref_tran.txt v(ref_in) v(xref.y) v(ref_clk) v(fb) v(xdiv.xc0.ck) v(xdiv.xc0.ya) v(xdiv.xc0.a) v(xdiv.o0) v(xdiv.xc1.ck) v(xdiv.xc1.ya) v(xdiv.xc1.a) v(xdiv.o1) v(xdiv.xc2.ck) v(xdiv.xc2.ya) v(xdiv.xc2.a) v(xdiv.o2) v(xdiv.xob.nb1) v(div) v(divb) v(xsb.xn) v(xsb.xp) v(xsb.sa_n) v(xsb.sa_p) v(xsb.tail)
quit
.endc
.end
