# rtl: d_cosim drops output bits above 31

**What broke.** The cosim wrapper with one 44-bit output vector (therm, prop, codes, lock,
gear, integ) ran in ngspice 45 through vlnggen (Verilator): with the integral preset at 14.0
the thermometer came out as units 0-2 and 12-14 instead of 0-13.

**Cause.** ngspice's verilator_shim.cpp tests output bits with `1 << i` on an int, so for a
64-bit port (Verilator's VL_OUT64) bit i >= 32 reads bit i mod 32. The Icarus shim
(icarus_shim.c, vpi.c) moves each port through one 32-bit aval word, so neither simulator
carries a port wider than 32 bits. A second layout (dout[31:0] and a 12-bit dout_obs) gave
no output change at all in Verilator (cause not isolated): vlnggen takes ports in the order of
Verilator's model header, which groups them by C type (8, 16, 32, 64 bit) — dout_obs came
first — while Icarus takes declaration order.

**Fix.** rtl/saatick_cosim.sv: one 30-bit input, outputs in two 22-bit vectors dout_a and
dout_b (one C type, declared in alphabetical order), so d_cosim's output list is dout_a then
dout_b in both simulators. The bit map is in the file header.

**Run.** Scratch deck w.cir on the logic before commit da73498 (44-bit, wrong therm); benches/behav/run.py with the
22+22 layout: Verilator and Icarus give identical cycles (lock_cycle 26 at N = 8 and 15).
