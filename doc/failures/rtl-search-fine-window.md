# rtl: the fine steps sampled a 16-edge window at reference edge 32

**What broke.** In the first self-check of the search with fine steps (W_FINE = 32), three of
eight checked decisions disagreed with the ring's own edges: `reached` was high at reference edge
32 although div's 32nd edge after the restart came later; the fine word then ran to its top.

**Cause.** The window counter (rtl/divmon.sv) compared with the package's W, while the search
sampled at W_FINE in the fine steps.

**Fix.** bandsearch drives the window length wlen (W or W_FINE), set before each release and held
through the window; divmon raises `reached` at edge wlen. rtl/tb_ctrl.sv checks every decision
against the ring's edges (17 per search).

**Run.** `make -C rtl test` (Icarus), first run of the fine steps: 54 passed, 8 failed.
