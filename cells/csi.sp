* csi: current-starved inverter, one stage of the saatick ring (4 in the ring; the cgate's I5 is the same).
* Ports: vdd vss in out ictrl_n ictrl_p
*  ictrl_p / ictrl_n: starving gate biases from ringbias (1:1 mirrors of the ring's ictrl).
* The starving devices carry the delay (f ~ ictrl / (C*vdd)); they are two stacked 20 nm gates
* (twice the minimum length) for matching and flicker, slvt so that they stay saturated at 0.665 V. The switching pair is lvt so that it is never
* the limit at the top of the range (the starving devices set the current, the pair just steers it).
* Internal nets carry cwire_osc; in/out are ring nets and get their wire load in the parent.
.subckt csi vdd vss in out ictrl_n ictrl_p
Npsa sp1 ictrl_p vdd vdd pmos_slvt l=20n nfin=6 delvtrand={agauss(0,vtmis,1)} ; starving source, 2L stack top: half the ringbias diode (ictrl/2); 6 fins keep Vsg low for the tdac's headroom
Npsb sp ictrl_p sp1 vdd pmos_slvt l=20n nfin=6 delvtrand={agauss(0,vtmis,1)} ; starving source, bottom of 2L stack
Npi out in sp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; switch: low on-resistance against the starved current
Nni out in sn vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; switch: as the PMOS
Nnsb sn ictrl_n sn1 vss nmos_slvt l=20n nfin=6 delvtrand={agauss(0,vtmis,1)} ; starving sink, 2L stack top: 1:1 with the ringbias NMOS diode (ictrl/2)
Nnsa sn1 ictrl_n vss vss nmos_slvt l=20n nfin=6 delvtrand={agauss(0,vtmis,1)} ; starving sink, bottom of 2L stack
Csp1 sp1 vss {cwire_osc*cscale}
Csp sp vss {cwire_osc*cscale}
Csn sn vss {cwire_osc*cscale}
Csn1 sn1 vss {cwire_osc*cscale}
.ends csi
