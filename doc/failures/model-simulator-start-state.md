# model and logic bench: Verilator's two-state start and Icarus's wide $isunknown

**What broke.** (1) In Verilator every variable starts at 0, so at time 0 clk_retain was 0 until
the logic's reset (1 ps later): the retention stage released, clk_out rose at 42 ps, and the
invariant monitor counted a 42 ps pulse, a 1000 ps high clk_out and a code move at reset; Icarus
(x at time 0) counted none. (2) The reset case of the logic bench reported unknown outputs at every
cycle after reset in Icarus while every printed output bit was 0 or 1: `$isunknown` of the 89-bit
concatenation of the outputs returned 1.

**Cause.** (1) Two-state start of Verilator against four-state x of Icarus; the cell itself powers
up holding low. (2) An Icarus fault with `$isunknown` on a wide concatenation.

**Fix.** (1) `cgate_am` releases only on a release after time 0 (it powers up holding low, as
cells/cgate.sp says), and `inv_am` checks the code order from the first rise of clk_retain on,
excluding the moves of that same instant (the reset's own). The bench gives every asynchronous
reset a falling edge (rst_n 1, then 0 at 1 ps) in both simulators. (2) The reset case tests each
output with its own `$isunknown`.

**Runs.** Scratch copies of tb_logic.sv on the tree before commit 4ea9220: case search N = 8 tt in Verilator
(invariant_failures = 3 before, 0 after), the Icarus reset case (400 cycles flagged before; after,
CASE reset: PASS).
