* bias + band DAC + thermometer DAC into the ring's bias head: ictrl at a list of codes
.include @HEADER@
.param vtmis=0
.option rshunt=1e12 noopiter
.include @NETLIST@
Vvdd vdd 0 {vdd}
Vrng1 rng1 0 0
Vrng0 rng0 0 0
Vband7 band7 0 0
Vband6 band6 0 0
Vband5 band5 0 0
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vt14 therm14 0 0
Vt13 therm13 0 0
Vt12 therm12 0 0
Vt11 therm11 0 0
Vt10 therm10 0 0
Vt9 therm9 0 0
Vt8 therm8 0 0
Vt7 therm7 0 0
Vt6 therm6 0 0
Vt5 therm5 0 0
Vt4 therm4 0 0
Vt3 therm3 0 0
Vt2 therm2 0 0
Vt1 therm1 0 0
Vt0 therm0 0 0
Vprs prop_s 0 0
Vprl prop_l 0 0
Xbias vdd 0 rng1 rng0 iref bias
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp banddac
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
Vim ictrl ictrl_d 0
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
.include dac_rc.inc
* the codes (vectors c_rng1 .. c_t0 in volts), written by the script
.include dac_op.inc
.control
set noaskquit
let k = 0
while k < length(c_rng1)
  alter vrng1 dc = c_rng1[k]
  alter vrng0 dc = c_rng0[k]
  alter vband7 dc = c_b7[k]
  alter vband6 dc = c_b6[k]
  alter vband5 dc = c_b5[k]
  alter vband4 dc = c_b4[k]
  alter vband3 dc = c_b3[k]
  alter vband2 dc = c_b2[k]
  alter vband1 dc = c_b1[k]
  alter vband0 dc = c_b0[k]
  alter vt14 dc = c_t14[k]
  alter vt13 dc = c_t13[k]
  alter vt12 dc = c_t12[k]
  alter vt11 dc = c_t11[k]
  alter vt10 dc = c_t10[k]
  alter vt9 dc = c_t9[k]
  alter vt8 dc = c_t8[k]
  alter vt7 dc = c_t7[k]
  alter vt6 dc = c_t6[k]
  alter vt5 dc = c_t5[k]
  alter vt4 dc = c_t4[k]
  alter vt3 dc = c_t3[k]
  alter vt2 dc = c_t2[k]
  alter vt1 dc = c_t1[k]
  alter vt0 dc = c_t0[k]
  op
  print i(vim)
  destroy all
  let k = k + 1
end
quit
.endc
.end
