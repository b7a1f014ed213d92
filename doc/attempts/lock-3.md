# lock, attempt 3 (commit bbe708d): a landing guard in the band search

**Row.** lock (loop.lock_cycle <= 30, transistor loop bench, all five corners, N = 8 and 15).

**What was tried.** (1) Two guard steps in the band search between its band and fine steps
(rtl/bandsearch.sv, rtl/saatick_pkg.sv; doc/failures/rtl-search-landing-guard.md): the word whose
landing is 3 units is tried, and if reached the band moves one code down; the word whose landing
is 12 units (at most count 15) is tried, and if not reached the band moves one code up; at most two
moves, all one way; a fine word at the thermometer's top bounds the start from below. (2) The tt
codes of either bench take no corner correction (a dead zone of 2 codes about X_TT), and N = 8
starts at its landing (DOFF_TAB(8) 0.23 unit lower, N = 9 to 14 by a share;
doc/failures/rtl-search-tt-start.md). (3) The loop bench builds the logic beside the search and
runs the latency run beside the held pre-roll (benches/lib/transloop.py).

**Figures** (`signoff sim signoff/saatick.toml loop --corner C --at nmul=N` with patience 2 on the tree
of bbe708d, quiet machine): tt 23 / 22 (N = 15 / 8; starts -0.27 / +0.00 unit; 454 s, 413 s);
ss_hot N = 15 28 (start 0.00; was not locked); ss_cold N = 8 26 (was 34); ff_hot 25 / 24 (N = 15 /
8). Not met: ss_cold N = 15, where the search now gives codes that land at 5.12 units but the loop
run stops at 20.04 ns with 'Timestep too small'; ff_cold, where the loop stops the same way where a
regenerative stage switches, also at a 3 ps step (a direct run on the tree before commit bbe708d; doc/failures/loop-ff-cold-newton-poison.md).
The CI run of bbe708d (`.ci/run` on a clean clone) gives the same at every
corner it ran, and ss_hot N = 8 30 (589 s): met, on the limit.

**Why not met.** Not the logic: both misses stop in the transistor transient, a numerical failure
of the deck at the cold corners that neither a held start, gear integration, an instant supply, a
later first edge nor a 3 ps step removed.

**Next.** The cold corners' deck: the cells where the transient stops (StrongARM, the divider's
first cell) and the step; the row stays pending until the whole specification is built.
