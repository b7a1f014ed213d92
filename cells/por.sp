.subckt por vdd vss por
* The RC node lags the supply, so the inverter's output follows vdd while the supply rises and
* falls once the RC node passes its threshold, about 2 tau after the supply is up.
R1 vdd rc {100k*rscale} ; tau = 3 ns with C1: longer than the current chain's start at ss_cold
C1 rc vss {30f*cscale}
Np por rc vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; low threshold and 2 fins so por follows vdd from 0.3 V on, into about 40 fins of hold gates
Nn por rc vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; regular threshold puts the release late on the RC rise; 1 fin is enough once vdd is up
.ends por
