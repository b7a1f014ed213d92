* por: power-on hold. Pulls the ring's hold line (ring_rst behind its kit buffer) to the supply while
* the supply is below the level at which kit cells drive their reset values, and lets go once it is
* above.
* Ports: vdd vss hold
*   hold   open-drain pull-up onto the hold line, beside its kit buffer
* a = vdd less one NMOS threshold; inv1 turns when a passes about half the supply, inv2 drives the
* pull-up's gate. No hysteresis: with a feedback device from b to a the release's regenerative edge
* stopped transients at two corners (doc/failures/por-hysteresis-snap.md).
.subckt por vdd vss hold
Nd vdd vdd a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; low threshold: a sits about a quarter volt below vdd, so the release comes near 0.5 V, well below the supply
R1 a vss {500k*rscale} ; about 1 uA through the diode
N1p b a vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; regular threshold on both: trip near half the supply
N1n b a vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)}
Cb b vdd {2f*cscale} ; b follows a fast supply ramp while the detector's devices are still off
Cpg pg vss {2f*cscale} ; and pg stays at vss
N2p pg b vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; low threshold: pg follows b from a supply of 0.2 V on
N2n pg b vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)}
Nh hold pg vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; low threshold, 4 fins: holds 80 fins of hold gates within 10 mV of the supply from about 0.33 V on a 2 ns ramp at ss_cold
.ends por
