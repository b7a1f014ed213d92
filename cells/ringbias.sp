* ringbias: the ring's bias head. The tdac sinks ictrl out of port ictrl; the current comes from a
* diode-connected PMOS stack to vdd. Its gate line is exported as ictrl_p through a small filter
* resistor (with the starving gates' capacitance, tau of tens of ps: it keeps the DAC's switching kicks
* off the six PMOS starving gates, far below a reference cycle). A 1:1 PMOS mirror feeds the NMOS diode
* that makes ictrl_n. All devices are two stacked 20 nm gates (twice the minimum length) and banks of
* one-fin cells (offset sigma 10 mV / sqrt(cells)): the head's offsets move every stage at once, so
* they are the largest mismatch term of f (review 3-6). The PMOS diode has twice the cells of a starving
* bank, so every starving device (and the NMOS branch) carries ictrl/2 at the same density: 4.5 GHz
* needs about 220 uA of ictrl at tt, and port ictrl stays >= 0.19 V at the top codes for the tdac's sinks.
* Ports: vdd vss ictrl ictrl_n ictrl_p
.subckt ringbias vdd vss ictrl ictrl_n ictrl_p
Npda pd1 ictrl vdd vdd pmos_slvt l=20n nfin=1 m=40 delvtrand={agauss(0,vtmis/sqrt(40),1)} ; input diode, 40 cells = 2 x a starving bank (stages get ictrl/2), 2L stack top
Npdb ictrl ictrl pd1 vdd pmos_slvt l=20n nfin=1 m=40 delvtrand={agauss(0,vtmis/sqrt(40),1)} ; input diode, bottom of 2L stack (drain = gate = ictrl)
Rf ictrl ictrl_p {250*rscale}
Npma pm1 ictrl_p vdd vdd pmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; mirror (ictrl/2) to the NMOS diode, 2L stack top
Npmb ictrl_n ictrl_p pm1 vdd pmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; mirror, 2L stack bottom
Nnda nd1 ictrl_n vss vss nmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; NMOS diode, 2L stack bottom; 20 cells = a starving sink bank (1:1)
Nndb ictrl_n ictrl_n nd1 vss nmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; NMOS diode, top of 2L stack
Cpd1 pd1 vss {cwire_osc*cscale}
Cpm1 pm1 vss {cwire_osc*cscale}
Cnd1 nd1 vss {cwire_osc*cscale}
.ends ringbias
