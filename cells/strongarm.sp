* strongarm: saatick's bang-bang phase detector: StrongARM latch, buffers, NOR SR latch.
* Ports: vdd vss clk inp inn outp outn.
*   clk = ref_clk (rising edge samples, low precharges); inp = div, inn = divb (full swing).
*   outp = 1 when div was already high at ref_clk's rising edge (div early: the oscillator is fast),
*   outp = 0 when div was still low (div late). outn is its complement. Both hold through the
*   precharge half cycle, so retime (falling edge of ref_clk) takes outp half a cycle later.
*   retime's d is outp; its qn = NOT outp = bb (1 = up, 0 = down).
.subckt strongarm vdd vss clk inp inn outp outn
* StrongARM core: sa_n falls when inp wins, sa_p falls when inn wins
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; tail: strong, so the input pair's integration window is short
Ninp xn inp tail vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtmis,1)} ; input pair, div side
Ninn xp inn tail vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtmis,1)} ; input pair, divb side
Nkn xn vdd tail vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; keeps a path to tail on the div side when div is low: regeneration never stalls (bbpd-strongarm-stall)
Nkp xp vdd tail vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; the same on the divb side when divb is low
Nlnn sa_n sa_p xn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; cross-coupled n, regeneration
Nlnp sa_p sa_n xp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; cross-coupled n, regeneration
Nlpn sa_n sa_p vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; cross-coupled p, restores the winning side high
Nlpp sa_p sa_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; cross-coupled p
Nrsn sa_n clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; precharge of the output, 1 fin is ample in half a cycle
Nrsp sa_p clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; precharge of the output
Nrxn xn clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; precharge of the input pair's drain: no memory of the last decision
Nrxp xp clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; precharge of the input pair's drain
* buffers: every cycle each sa node sees the same load whatever the last decision was (an SR latch
* gate straight on sa_n/sa_p gave ~1 ps of hysteresis: doc/failures/bbpd-strongarm-history.md)
Nsip set sa_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; set = NOT sa_n, low in precharge; 1 fin keeps sa_n light
Nsin set sa_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; minimum
Nrip rst sa_p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; rst = NOT sa_p, the mirror
Nrin rst sa_p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; minimum
* NOR SR latch: set high -> outp = 1, rst high -> outp = 0, holds while both are low (precharge)
Nap1 ap set vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; outn = NOR(set, outp): p stack, 2 fins against the stack
Nap2 outn outp ap vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; p stack, lower half
Nan1 outn set vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; set pulls outn low
Nan2 outn outp vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; latch feedback
Nbp1 bp rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; outp = NOR(rst, outn), the mirror
Nbp2 outp outn bp vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; p stack, lower half
Nbn1 outp rst vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; rst pulls outp low
Nbn2 outp outn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; latch feedback
Ctail tail vss {cwire*cscale}
Cxn xn vss {cwire*cscale}
Cxp xp vss {cwire*cscale}
Csan sa_n vss {cwire*cscale}
Csap sa_p vss {cwire*cscale}
Cset set vss {cwire*cscale}
Crst rst vss {cwire*cscale}
Cap ap vss {cwire*cscale}
Cbp bp vss {cwire*cscale}
Coutp outp vss {cwire*cscale}
Coutn outn vss {cwire*cscale}
.ends strongarm
