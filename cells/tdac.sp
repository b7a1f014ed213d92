* tdac: thermometer DAC of gate-switched NMOS mirrors of icomp; sinks ictrl from the ring's bias head.
* Ports: vdd vss icomp therm14 .. therm0 prop_s prop_l ictrl
*   Cell = nmos_rvt, 1 fin, two stacked 20 nm gates (twice the minimum length).
*   Main line (icomp's diode, 36 cells) biases the always-on mirror (522 cells, plus rcdac's bank at its
*   mid-code 128, which stands for about 78 more): this ratio (about 17) sets the absolute level.
*   Unit line: a copy of icomp (75 cells -> 1:1 PMOS mirror of 96 cells -> NMOS diode of 408 cells) biases
*   the switched mirrors: 15 units of 3 cells, prop_l 2 cells, prop_s 1 cell. The switched gates
*   take their charge from this line only, whose diode carries several times the current of all units
*   together, so a unit turning on disturbs neither the always-on current nor its own step for long.
*   Unit share of ictrl = 3*75/(408*600) by cell count (0.092%); 0.100 % (220 uA) to 0.108 % (110 uA) of
*   ictrl measured at tt, about 0.08 to 0.10 % of f. The same share at every band: all mirror icomp.
*   Gate switching: a unit's mirror gate goes to the unit line through an NMOS pass gate, or to vss
*   through a pull-down (inverter for its complement): 6 devices a unit, glitch-free.
* Drift after lock (case 2-1, review 3-7): the 15 units span about 1.5 % of f; rcdac (cells/rcdac.sp),
*   beside this cell on icomp and ictrl, recentres the integral in single steps of about one unit.
.subckt tdac vdd vss icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl
Nd1 icomp icomp nd vss nmos_rvt l=20n nfin=1 m=36 delvtrand={agauss(0,vtmis/sqrt(36),1)} ; input diode 36 cells (6x the first cut's density: ictrl x6 for review 3-6, ~0.3 V at icomp), top of 2L stack; sets ictrl/icomp
Nd2 nd icomp vss vss nmos_rvt l=20n nfin=1 m=36 delvtrand={agauss(0,vtmis/sqrt(36),1)} ; input diode, bottom of 2L stack
Na1 ictrl icomp na vss nmos_rvt l=20n nfin=1 m=522 delvtrand={agauss(0,vtmis/sqrt(522),1)} ; always-on mirror: 600 cells less the 78 that rcdac stands for at its mid-code 128 (tt, 145 uA)
Na2 na icomp vss vss nmos_rvt l=20n nfin=1 m=522 delvtrand={agauss(0,vtmis/sqrt(522),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Nc1 pc icomp nc vss nmos_rvt l=20n nfin=1 m=75 delvtrand={agauss(0,vtmis/sqrt(75),1)} ; copy of icomp for the unit line, 75 cells
Nc2 nc icomp vss vss nmos_rvt l=20n nfin=1 m=75 delvtrand={agauss(0,vtmis/sqrt(75),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Np1 pc pc pp vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; PMOS diode of the copy, 2L stack
Np2 pp pc vdd vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Np3 ul pc pq vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; 1:1 PMOS mirror into the unit-line diode
Np4 pq pc vdd vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Nu1 ul ul nu vss nmos_rvt l=20n nfin=1 m=408 delvtrand={agauss(0,vtmis/sqrt(408),1)} ; unit-line diode 408 cells: low impedance against the switching charge
Nu2 nu ul vss vss nmos_rvt l=20n nfin=1 m=408 delvtrand={agauss(0,vtmis/sqrt(408),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Nt0ip t0b therm0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt0in t0b therm0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt0p ul therm0 t0g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt0q t0g t0b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt0a ictrl t0g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt0b nu t0g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt1ip t1b therm1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt1in t1b therm1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt1p ul therm1 t1g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt1q t1g t1b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt1a ictrl t1g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt1b nu t1g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt2ip t2b therm2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt2in t2b therm2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt2p ul therm2 t2g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt2q t2g t2b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt2a ictrl t2g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt2b nu t2g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt3ip t3b therm3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt3in t3b therm3 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt3p ul therm3 t3g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt3q t3g t3b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt3a ictrl t3g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt3b nu t3g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt4ip t4b therm4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt4in t4b therm4 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt4p ul therm4 t4g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt4q t4g t4b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt4a ictrl t4g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt4b nu t4g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt5ip t5b therm5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt5in t5b therm5 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt5p ul therm5 t5g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt5q t5g t5b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt5a ictrl t5g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt5b nu t5g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt6ip t6b therm6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt6in t6b therm6 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt6p ul therm6 t6g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt6q t6g t6b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt6a ictrl t6g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt6b nu t6g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt7ip t7b therm7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt7in t7b therm7 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt7p ul therm7 t7g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt7q t7g t7b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt7a ictrl t7g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt7b nu t7g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt8ip t8b therm8 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt8in t8b therm8 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt8p ul therm8 t8g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt8q t8g t8b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt8a ictrl t8g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt8b nu t8g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt9ip t9b therm9 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt9in t9b therm9 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt9p ul therm9 t9g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt9q t9g t9b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt9a ictrl t9g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt9b nu t9g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt10ip t10b therm10 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt10in t10b therm10 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt10p ul therm10 t10g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt10q t10g t10b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt10a ictrl t10g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt10b nu t10g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt11ip t11b therm11 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt11in t11b therm11 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt11p ul therm11 t11g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt11q t11g t11b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt11a ictrl t11g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt11b nu t11g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt12ip t12b therm12 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt12in t12b therm12 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt12p ul therm12 t12g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt12q t12g t12b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt12a ictrl t12g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt12b nu t12g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt13ip t13b therm13 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt13in t13b therm13 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt13p ul therm13 t13g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt13q t13g t13b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt13a ictrl t13g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt13b nu t13g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nt14ip t14b therm14 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nt14in t14b therm14 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nt14p ul therm14 t14g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nt14q t14g t14b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Nt14a ictrl t14g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells, top of 2L stack
Nt14b nu t14g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Nplip plb prop_l vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Nplin plb prop_l vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Nplp ul prop_l plg vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Nplq plg plb vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Npla ictrl plg nu vss nmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; 2 cells, top of 2L stack
Nplb nu plg vss vss nmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Npsip psb prop_s vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter for the pull-down
Npsin psb prop_s vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Npsp ul prop_s psg vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: gate to the unit line when on
Npsq psg psb vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: gate to vss when off
Npsa ictrl psg nu vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; 1 cells, top of 2L stack
Npsb nu psg vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; bottom of 2L stack; middle node nu shared with the unit-line diode (never floats)
Cnd nd vss {cwire*cscale}
Cna na vss {cwire*cscale}
Cpc pc vss {cwire*cscale}
Cnc nc vss {cwire*cscale}
Cpp pp vss {cwire*cscale}
Cpq pq vss {cwire*cscale}
Cul ul vss {cwire*cscale}
Cnu nu vss {cwire*cscale}
Ct0b t0b vss {cwire*cscale}
Ct0g t0g vss {cwire*cscale}
Ct1b t1b vss {cwire*cscale}
Ct1g t1g vss {cwire*cscale}
Ct2b t2b vss {cwire*cscale}
Ct2g t2g vss {cwire*cscale}
Ct3b t3b vss {cwire*cscale}
Ct3g t3g vss {cwire*cscale}
Ct4b t4b vss {cwire*cscale}
Ct4g t4g vss {cwire*cscale}
Ct5b t5b vss {cwire*cscale}
Ct5g t5g vss {cwire*cscale}
Ct6b t6b vss {cwire*cscale}
Ct6g t6g vss {cwire*cscale}
Ct7b t7b vss {cwire*cscale}
Ct7g t7g vss {cwire*cscale}
Ct8b t8b vss {cwire*cscale}
Ct8g t8g vss {cwire*cscale}
Ct9b t9b vss {cwire*cscale}
Ct9g t9g vss {cwire*cscale}
Ct10b t10b vss {cwire*cscale}
Ct10g t10g vss {cwire*cscale}
Ct11b t11b vss {cwire*cscale}
Ct11g t11g vss {cwire*cscale}
Ct12b t12b vss {cwire*cscale}
Ct12g t12g vss {cwire*cscale}
Ct13b t13b vss {cwire*cscale}
Ct13g t13g vss {cwire*cscale}
Ct14b t14b vss {cwire*cscale}
Ct14g t14g vss {cwire*cscale}
Cplb plb vss {cwire*cscale}
Cplg plg vss {cwire*cscale}
Cpsb psb vss {cwire*cscale}
Cpsg psg vss {cwire*cscale}
.ends tdac
