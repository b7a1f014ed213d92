# rtl: four-state simulation kept the logic unknown when reset never fell

**What broke.** rtl/tb_cosim.sv in Icarus: 0 of 7 checks passed, the integral read 0xF00 and no
code moved; Verilator passed the same bench.

**Cause.** rst_n was low from time 0 and released before the first rising edge of ref_clk: no
falling edge of rst_n and no clock edge under reset, so Icarus (four-state) never applied the
asynchronous reset, least of all in the fb domain. Verilator starts two-state and hid it.

**Fix.** The wrapper's header states it: rst_n starts high and falls, and stays low over at least
one rising edge of ref_clk. benches/behav/loop_behav.cir does so.

**Run.** `make -C rtl test`, tb_cosim first version (Icarus).
