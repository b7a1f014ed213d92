# modelbench: the drift run in Icarus did not fit the bench's time

**What broke.** The first full run at tt (`signoff sim signoff/saatick.toml model --corner tt`
on the tree before commit 4ea9220) had run 6 minutes when the Icarus drift run (122 us of loop: six ramps of
6000 reference cycles) was still going; it was stopped by hand. Verilator takes 14.6 s for it.

**Cause.** Icarus simulates the ring model's edges at about 0.3 us of loop time a second, against
8 us a second in Verilator.

**Fix.** Drift and the jitter-transfer runs take Verilator only (the bench says so in its
output); cold start at N = 8..15, the frequency jump, the reference stop, stop and restart, N
change and sleep run in both simulators, and both count the invariants.
