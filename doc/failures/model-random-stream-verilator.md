# model: the random streams did not advance in Verilator

**What broke.** With `ring_rj_ps` set, the model's ring in Verilator did not jitter: the div period
kept 1.5 ps rms as without noise, and stage 5's delay was shifted by a constant -6 sigma.

**Cause.** The blocks drew their deviates through the package tasks `am_params::gauss(st, g)` and
`uniform(st, u)` (`inout` state). Called from a task inside the block (ring_am's update, divider's
edge_out, refbuf's and strongarm's always blocks), Verilator 5.046 read the block's state `st` as 0 at every
draw: every uniform came out 0 and every normal -6. A `$display` of `st` beside
the call made it work again (a scheduling or optimisation fault of Verilator, not of the code's
meaning). The same held for strongarm_am's decision inside the metastable window: always one side.

**Fix.** Each block advances its own stream in a local function (`normal()`: 12 steps of
`am_params::next`, Irwin-Hall as before; strongarm: one step) that writes the block's `st`
directly; the package tasks stay for the testbenches' own draws.

**Runs.** Verilator on the tree before commit 1f06505 (tt parameters of the CI run of 4ea9220 plus
ring_rj_ps 7.5):
before, stage 5 rise delay 15.477 ps every half period (49.813 - 6 x 5.723); after, 35.968, 48.357,
34.608 ps ...
