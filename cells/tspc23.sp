* tspc23: true-single-phase-clock 2/3 cell of a modulus chain (Vaucher et al.), saatick divider.
* Ports: vdd vss in out mod_in mod_out p rst
*   in      clock; counts on its rising edge. Input load: one NAND2 input (1 p + 1 n fin pair of nfin=2).
*   out     = not a; a rising edge of out ends each cell output cycle (2 or 3 input cycles long).
*           The next cell counts on out's rising edge, i.e. on the falling edge of a, so mod_out of
*           the next cell settles two input cycles before this cell samples it (timing margin).
*   mod_in  modulus request from the next cell (active high; tie the last cell's to vdd).
*   mod_out modulus request to the previous cell: high for exactly one input cycle of this cell,
*           the cycle that follows this cell's a=1 cycle while mod_in was high.
*   p       1: divide by 3 once per modulus window, 0: divide by 2. p is used only while mod_out=1
*           (the cell's own modulus time), so a change elsewhere in the cycle has no effect.
*   rst     1: internal clock ck forced high whatever in does (stage 3 of both flops off) and the
*           state forced to a=1, m=0 by two pmos, without contention; out=0, mod_out=0 while held.
*           Counting starts on the first rising in-edge after rst falls (in must be low when rst
*           falls: the ring's ring_rst holds fb=0; a high in at that moment would count at once).
* State equations (clocked by the rising edge of in):  a+ = not(a or (m and p)),  m+ = a and mod_in
* Flops are n-first TSPC (clock ck = not in): stage 1 evaluates while ck=1, stage 2/3 capture at
* ck falling; each flop's stage-3 node floats while ck=1 (in low), at most 3 input cycles of a
* 2 GHz input at the last cell.
.subckt tspc23 vdd vss in out mod_in mod_out p rst
* --- clock and reset
Nrbp rstb rst vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; rstb inverter, static only
Nrbn rstb rst vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; rstb inverter, static only
Nckp1 ck in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; ck=nand(in,rstb): in's only gate pair, 4 fins of ring load
Nckp2 ck rstb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; holds ck=1 under reset, static
Nckn1 ck in nck vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; falling ck = counting edge, drives 8 clock gates
Nckn2 nck rstb vss vss nmos_rvt l=20n nfin=3 delvtrand={agauss(0,vtmis,1)} ; stack foot, wider so the in-edge is not slowed
* --- flop A: a+ = not(a or (m and p))
Na1p1 xap a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; AOI21 pull-up, series a
Na1p2 xa mod_out xap vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; AOI21 pull-up, m parallel p
Na1p3 xa p xap vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; AOI21 pull-up, p parallel m
Na1n1 xan a vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; AOI21 pull-down, a
Na1n2 xan mod_out xamp vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; AOI21 pull-down, m series p
Na1n3 xamp p vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; AOI21 pull-down, p series m
Na1n4 xa ck xan vss nmos_rvt l=20n nfin=3 delvtrand={agauss(0,vtmis,1)} ; clock at the top: xa is cut from the stack while ck=0 (no charge sharing when a rises)
Na2p1 yap ck vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 2 clock pmos at the rail
Na2p2 ya xa yap vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; charges ya at ck falling if xa=0; next to ya so yap cannot lift ya when xa=1
Na2n1 ya ck vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; stage 2 pre-discharge while ck=1
Na3p1 aap ya vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 3 pull-up of a (with ck)
Na3p2 a ck aap vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 3 clock pmos
Na3n1 a ya vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 3 pull-down of a
Narst a rstb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; reset a=1 (stage 3 off under reset)
* --- flop M: mn+ = not(a and mod_in)
Nm1p1 xm a vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NAND2 pull-up, a
Nm1p2 xm mod_in vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NAND2 pull-up, mod_in
Nm1n1 xmn1 a xmn2 vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; NAND2 pull-down, a
Nm1n2 xmn2 mod_in vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; NAND2 pull-down, mod_in
Nm1n3 xm ck xmn1 vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; clock at the top: no charge sharing into xm while ck=0
Nm2p1 ymp ck vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 2 clock pmos at the rail
Nm2p2 ym xm ymp vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; charges ym at ck falling if xm=0, next to ym
Nm2n1 ym ck vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; stage 2 pre-discharge
Nm3p1 mnp ym vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 3 pull-up of mn
Nm3p2 mn ck mnp vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 3 clock pmos
Nm3n1 mn ym vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; stage 3 pull-down of mn
Nmrst mn rstb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; reset m=0
* --- static outputs (buffer the floating stage-3 nodes)
Nmop mod_out mn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; m = not mn: own flop A and previous cell
Nmon mod_out mn vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; m = not mn
Nop out a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; out = not a: next cell's input or the div buffer
Non out a vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; out = not a
* --- wire load on every local net
Cw1 ck vss {cwire*cscale}
Cw2 rstb vss {cwire*cscale}
Cw3 nck vss {cwire*cscale}
Cw4 xa vss {cwire*cscale}
Cw5 xap vss {cwire*cscale}
Cw6 xan vss {cwire*cscale}
Cw7 xamp vss {cwire*cscale}
Cw8 ya vss {cwire*cscale}
Cw9 yap vss {cwire*cscale}
Cw10 a vss {cwire*cscale}
Cw11 aap vss {cwire*cscale}
Cw12 xm vss {cwire*cscale}
Cw13 xmn1 vss {cwire*cscale}
Cw14 xmn2 vss {cwire*cscale}
Cw15 ym vss {cwire*cscale}
Cw16 ymp vss {cwire*cscale}
Cw17 mn vss {cwire*cscale}
Cw18 mnp vss {cwire*cscale}
Cw19 mod_out vss {cwire*cscale}
Cw20 out vss {cwire*cscale}
.ends tspc23
