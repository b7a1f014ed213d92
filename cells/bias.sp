* bias: reference current for the band DAC: the sum of (vdd - Vgs)/R1 and Vgs/R2 into one input diode.
* Ports: vdd vss rng1 rng0 iref
*   iref: sunk from banddac's input diode. Range rng[1:0] scales it 1 : 1.33 : 1.78 : 2.44
*   (9 : 12 : 16 : 22 parts = 9 + 3*rng0 + 7*rng1 + 3*rng1*rng0; the top range is
*   slightly above 64/27 for margin at the slow corner). Gate-switched banks: a bank's gate goes to the
*   bias line through an NMOS pass gate, or to vss through a pull-down. The AND bank passes bank 1's
*   gate (already 0 when rng1 = 0) on rng0. All banks share the always-on bank's middle node sb, so no
*   node floats (a floating stack node stalls the operating point at -40 C).
*   The diode (3 cells, slvt) runs near moderate inversion: a small Vgs, and a diode Vds well above
*   4 kT/q at 125 C (a lower density put the diode in triode at hot and widened the corner spread).
* Drift after lock (review 3-7): (vdd - Vgs)/R1 alone rose 0.26 % per mV and 0.15 % per C, so f at
*   fixed codes moved 1.16 units per mV and 0.91 units per C (231 units over the supply and temperature
*   window). A second branch adds Vgs/R2 (M1's Vgs, which falls with temperature, across R2 through the
*   follower M2, copied by P3 into the diode): 1.46 uA from R1 and 1.06 uA from R2 at tt (58 : 42), and
*   f at fixed codes moves 6.5 to 8.3 % over 0.665..0.735 V and -40..125 C (about 80 to 105 units, inside
*   rcdac's +-122). Start-up: with the loop off, z is high and Nsa/Nsb pull x up; at the operating point
*   z sits below x and they are off (running within 3 ns of a 2 ns supply ramp at all five corners).
* Noise (random_jitter): the relative current noise of the core reaches ictrl unchanged through the
*   mirrors, and it goes as 1/current. The core (R1, R2, the diode, M1, M2, P1..P3 and the start-up
*   pair) is 256 fins a cell with R1, R2 at 1/256 of 330k and 187k: the same voltages at 256x the
*   current (the 1.46 and 1.06 uA above are a 1-fin cell's); the range banks, at the diode's density,
*   carry the same iref as before. The start-up figure above was measured on the 1-fin core; the
*   256-fin core was not rerun on a supply ramp (the benches' 0.2 ns ramps start and lock at tt).
.subckt bias vdd vss rng1 rng0 iref
R1 vdd nd {1289.0625*rscale}
Nd1 nd nd nd2 vss nmos_slvt l=20n nfin=256 m=3 delvtrand={agauss(0,vtmis/sqrt(768),1)} ; input diode 3 cells of 256 fins (noise), top of 2L stack: near moderate inversion, Vgs 0.23 to 0.28 V
Nd2 nd2 nd vss vss nmos_slvt l=20n nfin=256 m=3 delvtrand={agauss(0,vtmis/sqrt(768),1)} ; input diode, bottom of 2L stack
Nb1 iref nd sb vss nmos_slvt l=20n nfin=1 m=9 delvtrand={agauss(0,vtmis/sqrt(9),1)} ; always-on bank (range 0 = x1)
Nb2 sb nd vss vss nmos_slvt l=20n nfin=1 m=9 delvtrand={agauss(0,vtmis/sqrt(9),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni0p r0b rng0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter rng0
Ni0n r0b rng0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ni1p r1b rng1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter rng1
Ni1n r1b rng1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Np0 nd rng0 g0 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: bank 0 gate to the bias line on rng0
Nq0 g0 r0b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: bank 0 off
N01 iref g0 sb vss nmos_slvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bank on rng0 (x4/3)
N02 sb g0 vss vss nmos_slvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Np1 nd rng1 g1 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: bank 1 gate on rng1
Nq1 g1 r1b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: bank 1 off
N11 iref g1 sb vss nmos_slvt l=20n nfin=1 m=7 delvtrand={agauss(0,vtmis/sqrt(7),1)} ; bank on rng1 (x16/9)
N12 sb g1 vss vss nmos_slvt l=20n nfin=1 m=7 delvtrand={agauss(0,vtmis/sqrt(7),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Np2 g1 rng0 g2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass from bank 1 gate on rng0: rng1 AND rng0
Nq2 g2 r0b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: bank 2 off
N21 iref g2 sb vss nmos_slvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; bank on rng1*rng0 (top range)
N22 sb g2 vss vss nmos_slvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Cnd nd vss {cwire*cscale}
Cnd2 nd2 vss {cwire*cscale}
Csb sb vss {cwire*cscale}
Cr0b r0b vss {cwire*cscale}
Cr1b r1b vss {cwire*cscale}
Cg0 g0 vss {cwire*cscale}
Cg1 g1 vss {cwire*cscale}
Cg2 g2 vss {cwire*cscale}
* Vgs/R2 branch: M1's Vgs across R2 sets its own current through the M2 follower; a PMOS copy adds it into nd
Nm1a x x1 ma vss nmos_slvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; M1: Vgs falls with T (CTAT current against R1's branch)
Nm1b ma x1 vss vss nmos_slvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; M1, bottom of 2L stack
R2 x1 vss {730.46875*rscale}
Nm2a z x mb vss nmos_slvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; M2: follower, puts M1's Vgs across R2
Nm2b mb x x1 vss nmos_slvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; M2, bottom of 2L stack
Np1a z z p1 vdd pmos_rvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; P1: diode of the loop current
Np1b p1 z vdd vdd pmos_rvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; P1, 2L stack top
Np2a x z p2 vdd pmos_rvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; P2: feeds M1 the same current
Np2b p2 z vdd vdd pmos_rvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; P2, 2L stack top
Np3a nd z p3 vdd pmos_rvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; P3: adds the Vgs/R2 current into the input diode
Np3b p3 z vdd vdd pmos_rvt l=20n nfin=256 m=2 delvtrand={agauss(0,vtmis/sqrt(512),1)} ; P3, 2L stack top
Nsa vdd z s1 vss nmos_rvt l=20n nfin=256 delvtrand={agauss(0,vtmis/sqrt(256),1)} ; start-up: z high (loop off) pulls x up; off once z falls
Nsb s1 z x vss nmos_rvt l=20n nfin=256 delvtrand={agauss(0,vtmis/sqrt(256),1)} ; start-up, 2L stack
Cx x vss {cwire*cscale}
Cx1 x1 vss {cwire*cscale}
Cz z vss {cwire*cscale}
Cma ma vss {cwire*cscale}
Cmb mb vss {cwire*cscale}
Cp1 p1 vss {cwire*cscale}
Cp2 p2 vss {cwire*cscale}
Cp3 p3 vss {cwire*cscale}
Cs1 s1 vss {cwire*cscale}
.ends bias

