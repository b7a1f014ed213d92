* csi: current-starved inverter, one stage of the saatick ring (4 in the ring; the cgate's I5 is the same).
* Ports: vdd vss in out ictrl_n ictrl_p
*  ictrl_p / ictrl_n: starving gate biases from ringbias (1:1 mirrors of half the ring's ictrl).
* The starving devices carry the delay (f ~ ictrl / (C*vdd)). Review 3-6: they run at 5 to 6 uA a fin
* at 4.5 GHz (moderate inversion, about 3x the first cut's density) and are banks of 20 one-fin cells,
* so a 10 mV cell offset moves a stage's current by about 2 % instead of 15 to 25 %. Two stacked 20 nm
* gates (twice the minimum length) for matching and flicker; slvt so that they stay saturated at
* 0.665 V. The switching pair (lvt, 32 fins) and the load are sized up with the current (x8 against
* the first cut), so 2.4 to 4.5 GHz sits at about 100 to 220 uA of ictrl at tt.
* Internal nets carry cwire_osc; in/out are ring nets and get their wire load in the parent.
.subckt csi vdd vss in out ictrl_n ictrl_p
Npsa sp1 ictrl_p vdd vdd pmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; starving source, 20 cells (ictrl/2): ~5.5 uA a fin at 4.5 GHz, offset sigma 2.2 mV
Npsb sp ictrl_p sp1 vdd pmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; starving source, bottom of 2L stack
Npi out in sp vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtmis,1)} ; switch: low on-resistance against the starved current; its gate is most of the stage load
Nni out in sn vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtmis,1)} ; switch: as the PMOS
Nnsb sn ictrl_n sn1 vss nmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; starving sink, 20 cells, 1:1 with the ringbias NMOS diode (ictrl/2)
Nnsa sn1 ictrl_n vss vss nmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; starving sink, bottom of 2L stack
Csp1 sp1 vss {cwire_osc*cscale}
Csp sp vss {cwire_osc*cscale}
Csn sn vss {cwire_osc*cscale}
Csn1 sn1 vss {cwire_osc*cscale}
.ends csi
