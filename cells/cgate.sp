* cgate: the clock-gating latch (stage 5 of the ring, and, identical, the clock-retention stage).
* Ports: vdd vss in out en_n hold nc ictrl_n ictrl_p
*   in    ring path input (stage 4's output; fb for the retention stage)
*   out   I5's output (fb in the ring; the retention output into outbuf)
*   en_n  1 = stop request: the stage freezes with out low, at any phase, without a runt
*   hold  1 = forced hold (ring_rst): out low, na high, whatever the phase; tie to vss when unused
*   nc    the freeze control (1 = ring path closed through TG1, 0 = held through TG2), for observation
* Nodes: na (I5 input), nb (I6 output), ncb (NOT nc).
*   nc = NOT(en_n*na*nb + hold): freeze only when na is high and out has fallen (nb high), so the
*   stop lands on a settled low. hold pulls out low directly; I6 then makes nb high and TG2 carries
*   it to na, so the held state is the same stopped state (na 1, out 0, nb 1) with no fight left.
*   Releasing en_n (or hold) closes TG1: na takes in; in the ring in is low, so out starts with a
*   full-width high pulse from low.
* Sizes: every device is 8x the first cut's (review 3-6: the starved stage carries 8x the current),
* so the latch's races keep their ratios against I5.
.subckt cgate vdd vss in out en_n hold nc ictrl_n ictrl_p
* TG1: ring path in -> na, on while nc = 1
Nt1n in nc na vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtmis,1)} ; TG1 NMOS: low series R into I5's 32-fin pair
Nt1p in ncb na vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtmis,1)} ; TG1 PMOS
* I5: current-starved inverter na -> out, the same devices as csi
Npsa sp1 ictrl_p vdd vdd pmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; starving source as csi (20 cells, ictrl/2), 2L stack top
Npsb sp ictrl_p sp1 vdd pmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; 2L stack bottom
Nnsb sn ictrl_n sn1 vss nmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; starving sink as csi (20 cells, ictrl/2), 2L stack top
Nnsa sn1 ictrl_n vss vss nmos_slvt l=20n nfin=1 m=20 delvtrand={agauss(0,vtmis/sqrt(20),1)} ; 2L stack bottom
Npi out na sp vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtmis,1)} ; switch as csi
Nni out na sn vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtmis,1)} ; switch as csi
* hold: pull out low directly; beats the starved I5 source (about 100 uA) by far
Nh out hold vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; forced hold: strong against the starved pull-up
* I6: high-drive inverter out -> nb (holds na through TG2 and wins the race of a late request)
Np6 nb out vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtmis,1)} ; high drive: restores na through TG2 within a few ps
Nn6 nb out vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; pulls nb low fast so a running stage never freezes
* TG2: hold loop nb -> na, on while nc = 0
Nt2n nb ncb na vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; TG2 NMOS
Nt2p nb nc na vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; TG2 PMOS: carries the held 1 to na at full level
* AOI21 (the NAND of the paper, plus hold): nc = NOT(en_n*na*nb + hold)
Nah x1 hold vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; series hold PMOS
Nae nc en_n x1 vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtmis,1)} ; parallel PMOS, en_n
Naa nc na x1 vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtmis,1)} ; parallel PMOS, na (light load on na against I5's 64 fins)
Nab nc nb x1 vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtmis,1)} ; parallel PMOS, nb
Nbe nc en_n y1 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; series NMOS, en_n (top: a late request acts last)
Nba y1 na y2 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; series NMOS, na
Nbb y2 nb vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtmis,1)} ; series NMOS, nb
Nbh nc hold vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtmis,1)} ; parallel NMOS, hold
* ncb = NOT nc for the TG gates
Npc ncb nc vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtmis,1)} ; TG gate driver: 24-fin TG1 gates
Nnc ncb nc vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtmis,1)} ; TG gate driver: 24-fin TG1 gates
Cna na vss {cwire_osc*cscale}
Cnb nb vss {cwire_osc*cscale}
Cnc nc vss {cwire_osc*cscale}
Cncb ncb vss {cwire_osc*cscale}
Csp1 sp1 vss {cwire_osc*cscale}
Csp sp vss {cwire_osc*cscale}
Csn sn vss {cwire_osc*cscale}
Csn1 sn1 vss {cwire_osc*cscale}
Cx1 x1 vss {cwire_osc*cscale}
Cy1 y1 vss {cwire_osc*cscale}
Cy2 y2 vss {cwire_osc*cscale}
.ends cgate
