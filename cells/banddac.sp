* banddac: 8-bit band DAC, PMOS unit-cell current mirror of iref (sources icomp into tdac's diode).
* Ports: vdd vss iref band7 band6 band5 band4 band3 band2 band1 band0 icomp
*   Unit cell: pmos_rvt, 1 fin, two stacked 20 nm gates; one LSB = 2 cells (matching: a bank of k
*   cells has sigma/sqrt(k)). Always-on minimum 360 cells (180 LSB): sets the largest relative
*   step (code 0 -> 1). Bit banks in cells: 248 124 62 31 16 8 4 2 (band7..band0),
*   upper bits sub-binary so that a 3 sigma mismatch leaves overlap at the carries, never a gap.
*   Current-steered banks (codes move only under retention): each bit is a cell bank whose current a
*   PMOS (to icomp) / NMOS (to vss) pair steers, and an inverter; the banks never float.
.subckt banddac vdd vss iref band7 band6 band5 band4 band3 band2 band1 band0 icomp
Nd1 iref iref pd vdd pmos_rvt l=20n nfin=1 m=790 delvtrand={agauss(0,vtmis/sqrt(790),1)} ; input diode, 790 x 1 fins, bottom of 2L stack (drain = gate)
Nd2 pd iref vdd vdd pmos_rvt l=20n nfin=1 m=790 delvtrand={agauss(0,vtmis/sqrt(790),1)} ; input diode, top of 2L stack
Na1 icomp iref pa vdd pmos_rvt l=20n nfin=1 m=360 delvtrand={agauss(0,vtmis/sqrt(360),1)} ; always-on minimum
Na2 pa iref vdd vdd pmos_rvt l=20n nfin=1 m=360 delvtrand={agauss(0,vtmis/sqrt(360),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni0p bn0 band0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni0n bn0 band0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns0 icomp bn0 x0 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz0 x0 bn0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb0a x0 iref s0 vdd pmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; bit 0: 2 cells
Nb0b s0 iref vdd vdd pmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni1p bn1 band1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni1n bn1 band1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns1 icomp bn1 x1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz1 x1 bn1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb1a x1 iref s1 vdd pmos_rvt l=20n nfin=1 m=4 delvtrand={agauss(0,vtmis/sqrt(4),1)} ; bit 1: 4 cells
Nb1b s1 iref vdd vdd pmos_rvt l=20n nfin=1 m=4 delvtrand={agauss(0,vtmis/sqrt(4),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni2p bn2 band2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni2n bn2 band2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns2 icomp bn2 x2 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz2 x2 bn2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb2a x2 iref s2 vdd pmos_rvt l=20n nfin=1 m=8 delvtrand={agauss(0,vtmis/sqrt(8),1)} ; bit 2: 8 cells
Nb2b s2 iref vdd vdd pmos_rvt l=20n nfin=1 m=8 delvtrand={agauss(0,vtmis/sqrt(8),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni3p bn3 band3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni3n bn3 band3 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns3 icomp bn3 x3 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz3 x3 bn3 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb3a x3 iref s3 vdd pmos_rvt l=20n nfin=1 m=16 delvtrand={agauss(0,vtmis/sqrt(16),1)} ; bit 3: 16 cells
Nb3b s3 iref vdd vdd pmos_rvt l=20n nfin=1 m=16 delvtrand={agauss(0,vtmis/sqrt(16),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni4p bn4 band4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni4n bn4 band4 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns4 icomp bn4 x4 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz4 x4 bn4 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb4a x4 iref s4 vdd pmos_rvt l=20n nfin=1 m=31 delvtrand={agauss(0,vtmis/sqrt(31),1)} ; bit 4: 31 cells
Nb4b s4 iref vdd vdd pmos_rvt l=20n nfin=1 m=31 delvtrand={agauss(0,vtmis/sqrt(31),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni5p bn5 band5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni5n bn5 band5 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns5 icomp bn5 x5 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz5 x5 bn5 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb5a x5 iref s5 vdd pmos_rvt l=20n nfin=1 m=62 delvtrand={agauss(0,vtmis/sqrt(62),1)} ; bit 5: 62 cells
Nb5b s5 iref vdd vdd pmos_rvt l=20n nfin=1 m=62 delvtrand={agauss(0,vtmis/sqrt(62),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni6p bn6 band6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni6n bn6 band6 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns6 icomp bn6 x6 vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz6 x6 bn6 vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb6a x6 iref s6 vdd pmos_rvt l=20n nfin=1 m=124 delvtrand={agauss(0,vtmis/sqrt(124),1)} ; bit 6: 124 cells
Nb6b s6 iref vdd vdd pmos_rvt l=20n nfin=1 m=124 delvtrand={agauss(0,vtmis/sqrt(124),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Ni7p bn7 band7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter: switch on at band=1
Ni7n bn7 band7 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; inverter NMOS, minimum: drives one switch gate
Ns7 icomp bn7 x7 vdd pmos_rvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; steering switch to icomp (band=1)
Nz7 x7 bn7 vss vss nmos_rvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; steering switch to vss (band=0): bank always on, no floating node
Nb7a x7 iref s7 vdd pmos_rvt l=20n nfin=1 m=248 delvtrand={agauss(0,vtmis/sqrt(248),1)} ; bit 7: 248 cells
Nb7b s7 iref vdd vdd pmos_rvt l=20n nfin=1 m=248 delvtrand={agauss(0,vtmis/sqrt(248),1)} ; second gate of the two-gate stack above (twice the minimum length), same cells
Cpd pd vss {cwire*cscale}
Cpa pa vss {cwire*cscale}
Cbn0 bn0 vss {cwire*cscale}
Cx0 x0 vss {cwire*cscale}
Cs0 s0 vss {cwire*cscale}
Cbn1 bn1 vss {cwire*cscale}
Cx1 x1 vss {cwire*cscale}
Cs1 s1 vss {cwire*cscale}
Cbn2 bn2 vss {cwire*cscale}
Cx2 x2 vss {cwire*cscale}
Cs2 s2 vss {cwire*cscale}
Cbn3 bn3 vss {cwire*cscale}
Cx3 x3 vss {cwire*cscale}
Cs3 s3 vss {cwire*cscale}
Cbn4 bn4 vss {cwire*cscale}
Cx4 x4 vss {cwire*cscale}
Cs4 s4 vss {cwire*cscale}
Cbn5 bn5 vss {cwire*cscale}
Cx5 x5 vss {cwire*cscale}
Cs5 s5 vss {cwire*cscale}
Cbn6 bn6 vss {cwire*cscale}
Cx6 x6 vss {cwire*cscale}
Cs6 s6 vss {cwire*cscale}
Cbn7 bn7 vss {cwire*cscale}
Cx7 x7 vss {cwire*cscale}
Cs7 s7 vss {cwire*cscale}
.ends banddac
