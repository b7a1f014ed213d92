* divbuf: complementary output buffer of the saatick divider.
* Ports: vdd vss in div divb
*   div  = in  (two inverters),  divb = not in (an always-on transmission gate, then one inverter),
*   so both paths have two stages and div and divb cross near the midpoint of their edges.
*   Load: a StrongARM input pair (two nmos_rvt nfin=2 gates each) plus wire.
.subckt divbuf vdd vss in div divb
Nb1p nb1 in vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; first stage, small: light load on the last cell's out
Nb1n nb1 in vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; first stage
Ntgn nt vdd in vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; always-on pass gate, delay like the first inverter
Ntgp nt vss in vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; always-on pass gate
Nb2p div nb1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; drives div: 4 fins of StrongARM gate plus wire, edges ~15 ps
Nb2n div nb1 vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; drives div
Nb3p divb nt vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; drives divb, same size as div's driver
Nb3n divb nt vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; drives divb
Cw1 nb1 vss {cwire*cscale}
Cw2 nt vss {cwire*cscale}
Cw3 div vss {cwire*cscale}
Cw4 divb vss {cwire*cscale}
.ends divbuf
