.subckt rcdac vdd vss icomp rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0 ictrl
* rc line: a copy of icomp into its own diode, so a switching bank never touches the tdac's lines
Nca pc icomp nc vss nmos_rvt l=20n nfin=1 m=148 delvtrand={agauss(0,vtmis/sqrt(148),1)} ; copy of icomp (tdac's 36-cell input diode): the rc line carries about 4 x icomp
Ncb nc icomp vss vss nmos_rvt l=20n nfin=1 m=148 delvtrand={agauss(0,vtmis/sqrt(148),1)} ; second gate of the 2L stack
Npa pc pc pp vdd pmos_rvt l=20n nfin=1 m=148 delvtrand={agauss(0,vtmis/sqrt(148),1)} ; PMOS diode of the copy
Npb pp pc vdd vdd pmos_rvt l=20n nfin=1 m=148 delvtrand={agauss(0,vtmis/sqrt(148),1)} ; second gate of the 2L stack
Nqa rl pc pq vdd pmos_rvt l=20n nfin=1 m=148 delvtrand={agauss(0,vtmis/sqrt(148),1)} ; 1:1 PMOS mirror into the rc-line diode
Nqb pq pc vdd vdd pmos_rvt l=20n nfin=1 m=148 delvtrand={agauss(0,vtmis/sqrt(148),1)} ; second gate of the 2L stack
Nua rl rl nu vss nmos_rvt l=20n nfin=1 m=268 delvtrand={agauss(0,vtmis/sqrt(268),1)} ; rc-line diode, 268 cells: LSB = 1 cell = 0.95 to 0.97 thermometer unit (tt); 2x the units at mid-code against the switching charge
Nub nu rl vss vss nmos_rvt l=20n nfin=1 m=268 delvtrand={agauss(0,vtmis/sqrt(268),1)} ; second gate of the 2L stack
* banks: gate to the rc line through a pass NMOS (rc = 1) or to vss through a pull-down; middle nodes on nu
Nr7ip r7b rc7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr7in r7b rc7 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr7p rl rc7 r7g vss nmos_rvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; pass, 4 fins for 128 cells of gate
Nr7q r7g r7b vss vss nmos_rvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr7a ictrl r7g nu vss nmos_rvt l=20n nfin=1 m=128 delvtrand={agauss(0,vtmis/sqrt(128),1)} ; bit 7, 128 cells
Nr7b nu r7g vss vss nmos_rvt l=20n nfin=1 m=128 delvtrand={agauss(0,vtmis/sqrt(128),1)} ; second gate of the 2L stack
Nr6ip r6b rc6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr6in r6b rc6 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr6p rl rc6 r6g vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; pass, 2 fins for 64 cells of gate
Nr6q r6g r6b vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr6a ictrl r6g nu vss nmos_rvt l=20n nfin=1 m=64 delvtrand={agauss(0,vtmis/sqrt(64),1)} ; bit 6, 64 cells
Nr6b nu r6g vss vss nmos_rvt l=20n nfin=1 m=64 delvtrand={agauss(0,vtmis/sqrt(64),1)} ; second gate of the 2L stack
Nr5ip r5b rc5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr5in r5b rc5 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr5p rl rc5 r5g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass, 1 fin for 32 cells of gate
Nr5q r5g r5b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr5a ictrl r5g nu vss nmos_rvt l=20n nfin=1 m=32 delvtrand={agauss(0,vtmis/sqrt(32),1)} ; bit 5, 32 cells
Nr5b nu r5g vss vss nmos_rvt l=20n nfin=1 m=32 delvtrand={agauss(0,vtmis/sqrt(32),1)} ; second gate of the 2L stack
Nr4ip r4b rc4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr4in r4b rc4 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr4p rl rc4 r4g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass, 1 fin for 16 cells of gate
Nr4q r4g r4b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr4a ictrl r4g nu vss nmos_rvt l=20n nfin=1 m=16 delvtrand={agauss(0,vtmis/sqrt(16),1)} ; bit 4, 16 cells
Nr4b nu r4g vss vss nmos_rvt l=20n nfin=1 m=16 delvtrand={agauss(0,vtmis/sqrt(16),1)} ; second gate of the 2L stack
Nr3ip r3b rc3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr3in r3b rc3 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr3p rl rc3 r3g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass, 1 fin for 8 cells of gate
Nr3q r3g r3b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr3a ictrl r3g nu vss nmos_rvt l=20n nfin=1 m=8 delvtrand={agauss(0,vtmis/sqrt(8),1)} ; bit 3, 8 cells
Nr3b nu r3g vss vss nmos_rvt l=20n nfin=1 m=8 delvtrand={agauss(0,vtmis/sqrt(8),1)} ; second gate of the 2L stack
Nr2ip r2b rc2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr2in r2b rc2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr2p rl rc2 r2g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass, 1 fin for 4 cells of gate
Nr2q r2g r2b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr2a ictrl r2g nu vss nmos_rvt l=20n nfin=1 m=4 delvtrand={agauss(0,vtmis/sqrt(4),1)} ; bit 2, 4 cells
Nr2b nu r2g vss vss nmos_rvt l=20n nfin=1 m=4 delvtrand={agauss(0,vtmis/sqrt(4),1)} ; second gate of the 2L stack
Nr1ip r1b rc1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr1in r1b rc1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr1p rl rc1 r1g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass, 1 fin for 2 cells of gate
Nr1q r1g r1b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr1a ictrl r1g nu vss nmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; bit 1, 2 cells
Nr1b nu r1g vss vss nmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; second gate of the 2L stack
Nr0ip r0b rc0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr0in r0b rc0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter
Nr0p rl rc0 r0g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass, 1 fin for 1 cells of gate
Nr0q r0g r0b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down
Nr0a ictrl r0g nu vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; bit 0, 1 cells
Nr0b nu r0g vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second gate of the 2L stack
Cpc pc vss {cwire*cscale}
Cnc nc vss {cwire*cscale}
Cpp pp vss {cwire*cscale}
Cpq pq vss {cwire*cscale}
Crl rl vss {cwire*cscale}
Cnu nu vss {cwire*cscale}
Cr7b r7b vss {cwire*cscale}
Cr7g r7g vss {cwire*cscale}
Cr6b r6b vss {cwire*cscale}
Cr6g r6g vss {cwire*cscale}
Cr5b r5b vss {cwire*cscale}
Cr5g r5g vss {cwire*cscale}
Cr4b r4b vss {cwire*cscale}
Cr4g r4g vss {cwire*cscale}
Cr3b r3b vss {cwire*cscale}
Cr3g r3g vss {cwire*cscale}
Cr2b r2b vss {cwire*cscale}
Cr2g r2g vss {cwire*cscale}
Cr1b r1b vss {cwire*cscale}
Cr1g r1g vss {cwire*cscale}
Cr0b r0b vss {cwire*cscale}
Cr0g r0g vss {cwire*cscale}
.ends rcdac
