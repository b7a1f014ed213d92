# rtl: a sticky bit with asynchronous reset and set did not read in Yosys

**What broke.** `make -C rtl yosys`: read_slang stopped at rtl/regs.sv, "multiple asynchronous
loads unsupported".

**Cause.** The loss-of-lock and reference-lost bits had an asynchronous set from the div-domain
reference monitor (so that STATUS showed them while the reference was stopped) besides the
asynchronous reset.

**Fix.** The bits are ordinary flops set from the synchronised monitor when the reference returns;
while it is missing, STATUS ORs the monitor's flop in directly. rtl/tb_ctrl.sv reads both states.

**Run.** `make -C rtl yosys` (Yosys 0.69 with read_slang).
