* tdac: the unit line while the thermometer and proportional units toggle as in acquisition
.include @HEADER@
.param vtmis=0
.option method=trap rshunt=1e12
.include @NETLIST@
.include @KIT@

Vvdd vdd 0 pwl(0 0 @T_RAMP@ {vdd})

* CURRENT CHAIN AT THE SEARCH'S CODES
Xbias vdd 0 rng1 rng0 iref bias
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp banddac
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
Xrc vdd 0 icomp rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0 ictrl_d rcdac
Vim ictrl ictrl_d 0
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
@STATIC@

* UNIT DRIVERS
@DRIVE@

.control
set noaskquit
set wr_singlescale
save @SAVE@
tran 1p @TSTOP@ 0 @TMAX@ uic
wrdata @OUT@ @SAVE@
quit
.endc
.end
