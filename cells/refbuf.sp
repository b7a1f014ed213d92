* refbuf: receiver with hysteresis for saatick's 300 MHz reference (ref_in -> ref_clk).
* Ports: vdd vss in out. in = the reference pin after its 50 ohm source (0 to vdd, ~50 ps edges);
* out = ref_clk, full swing, in phase with in (ref_clk rises on the pin's rising edge).
* Six-device Schmitt inverter (stacks + feedback devices set the two thresholds: about 0.44 V rising,
* 0.24 V falling at tt), then one output inverter that sharpens the edge and drives ref_clk: the
* StrongARM's tail and precharge gates, the retime flop's clock pin and the logic's clock input.
.subckt refbuf vdd vss in out
* Schmitt stage, in -> y (inverting)
Npa pm in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; upper half of the pull-up stack, 2 fins to keep the stack's edge sharp
Npb y in pm vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; lower half of the pull-up stack
Npf vss y pm vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; feedback: holds pm low while y is low, lowering the falling threshold
Nnb y in nm vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; upper half of the pull-down stack
Nna nm in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtmis,1)} ; lower half of the pull-down stack, 2 fins like its partner
Nnf vdd y nm vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; feedback: holds nm high while y is high, raising the rising threshold
* output inverter, y -> out (ref_clk)
Npo out y vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtmis,1)} ; drives ref_clk's load (~3 fF) with ~14 ps 10-90 % edges at tt
Nno out y vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtmis,1)} ; n stronger per fin than p: 3 against 4 balances the edges
Cpm pm vss {cwire*cscale}
Cnm nm vss {cwire*cscale}
Cy y vss {cwire*cscale}
Cout out vss {cwire*cscale}
.ends refbuf
