* outbuf: CMOS taper from the retention stage's output into the PHY's first buffer
* (load: BUFx12f_ASAP7_75t_R input + 2 fF x cscale, about 4 fF). Non-inverting, so a held
* retention stage (out low) gives a low clock.
* Ports: vdd vss in out
* Stage 1 is small: it loads the retention stage's starved output lightly and squares its slow edge.
* Stage 2 is ~3x stage 1 and drives the 4 fF load with edges well under 25 ps.
.subckt outbuf vdd vss in out
Np1 m in vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtmis,1)} ; stage 1 pull-up, 3 fins against 2: raised threshold trims the high time the slow input edges add (duty to 50%)
Nn1 m in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 1 pull-down
Np2 out m vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtmis,1)} ; stage 2 pull-up: taper ~3 into ~4 fF
Nn2 out m vss vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,vtmis,1)} ; stage 2 pull-down
Cm m vss {cwire*cscale}
Cout out vss {cwire*cscale}
.ends outbuf
