* tuning: operating points of the DAC chain into the ring's bias head (@TITLE@)
@SEED@
.include @HEADER@
.param vtmis=@VTMIS@
.option method=trap @OPTS@
.include @NETLIST@
Vvdd vdd 0 {vdd}
Xbias vdd 0 rng1 rng0 iref bias
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp_b banddac
Vic icomp_b icomp 0
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
@RCDAC@
* the ring's bias head after the chain, as the ring's first instance follows it in the transient deck
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
Vim ictrl ictrl_d 0
Vprs prop_s 0 0
Vprl prop_l 0 0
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
Vtherm14 therm14 0 0
Vtherm13 therm13 0 0
Vtherm12 therm12 0 0
Vtherm11 therm11 0 0
Vtherm10 therm10 0 0
Vtherm9 therm9 0 0
Vtherm8 therm8 0 0
Vtherm7 therm7 0 0
Vtherm6 therm6 0 0
Vtherm5 therm5 0 0
Vtherm4 therm4 0 0
Vtherm3 therm3 0 0
Vtherm2 therm2 0 0
Vtherm1 therm1 0 0
Vtherm0 therm0 0 0
@CONTROL@
.end
