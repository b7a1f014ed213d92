# rtl: the ordering assertion stopped the Verilator self-check

**What broke.** `make -C rtl test`: Verilator's tb_ctrl ended at the planted misorder ("Verilog
$stop") with no result line; Icarus went on.

**Cause.** Verilator turns $error into $stop by default.

**Fix.** The assertion stays an $error (it also counts order_errors); the self-check runs the
Verilator binary with +verilator+error+limit+100 and checks that the planted misorder raised the
count. A bench that must survive a misorder passes the same option.

**Run.** `make -C rtl test`, first Verilator run of the ordering case.
