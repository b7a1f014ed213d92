* retime: saatick's bang-bang retiming flop, the kit's DFFLQNx1_ASAP7_75t_R (design review R12).
* Ports: vdd vss clk d qn.
*   clk = ref_clk; the flop takes d on ref_clk's FALLING edge, half a reference cycle after the
*   StrongARM's decision on the rising edge, when strongarm's SR latch has long settled.
*   d = strongarm's outp (1 = div was already high at the ref edge: div early, oscillator fast).
*   qn = NOT d = bb: 1 = up (div late, speed the oscillator up), 0 = down. bb goes straight to the
*   proportional units (prop_s, prop_l) and to the logic.
* The kit cell is instantiated by name (kit port order VSS VDD CLK D QN); benches extract it at run
* time with benches/lib/kitcells.py. Its devices are the kit's (no delvtrand of this project).
.subckt retime vdd vss clk d qn
Xff vss vdd clk d qn DFFLQNx1_ASAP7_75t_R ; kit flop, falling edge, QN only
.ends retime
