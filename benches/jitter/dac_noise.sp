* bias + band DAC + thermometer DAC into the ring's bias head at the landing codes: noise as fractional frequency noise y
.include @HEADER@
.param vtmis=0
.option rshunt=1e12 noopiter
.include @NETLIST@
.include dac_noise.inc
Vvdd vdd 0 {vdd} ac 1
Vrng1 rng1 0 {r1*vdd}
Vrng0 rng0 0 {r0*vdd}
Vband7 band7 0 {b7*vdd}
Vband6 band6 0 {b6*vdd}
Vband5 band5 0 {b5*vdd}
Vband4 band4 0 {b4*vdd}
Vband3 band3 0 {b3*vdd}
Vband2 band2 0 {b2*vdd}
Vband1 band1 0 {b1*vdd}
Vband0 band0 0 {b0*vdd}
Vt14 therm14 0 {(therm>14)*vdd}
Vt13 therm13 0 {(therm>13)*vdd}
Vt12 therm12 0 {(therm>12)*vdd}
Vt11 therm11 0 {(therm>11)*vdd}
Vt10 therm10 0 {(therm>10)*vdd}
Vt9 therm9 0 {(therm>9)*vdd}
Vt8 therm8 0 {(therm>8)*vdd}
Vt7 therm7 0 {(therm>7)*vdd}
Vt6 therm6 0 {(therm>6)*vdd}
Vt5 therm5 0 {(therm>5)*vdd}
Vt4 therm4 0 {(therm>4)*vdd}
Vt3 therm3 0 {(therm>3)*vdd}
Vt2 therm2 0 {(therm>2)*vdd}
Vt1 therm1 0 {(therm>1)*vdd}
Vt0 therm0 0 {(therm>0)*vdd}
Vprs prop_s 0 {ps*vdd}
Vprl prop_l 0 0
Xbias vdd 0 rng1 rng0 iref bias
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp banddac
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
Vim ictrl ictrl_d 0
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
.include dac_rc.inc
* y = ap v(ictrl_p) + an v(ictrl_n) (1/V, from the ring's bias steps)
Ep yp 0 ictrl_p 0 {ap}
En y yp ictrl_n 0 {an}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
print i(vim) v(ictrl_p) v(ictrl_n)
noise v(y) vvdd dec 4 @FLO@ @FHI@ 1
setplot noise1
wrdata dac_noise.txt all
quit
.endc
.end
