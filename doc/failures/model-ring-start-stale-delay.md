# model: the ring's first edge after a release used a delay computed at power-up

**What broke.** In the first logic-bench run the ring model stayed silent for 20 ns after ring_rst
fell at tt (rng 0, band 52, count 9), then ran at the right 2.392 GHz once anything else changed.

**Cause.** Stage 5 (`cgate_am`) takes its start delay (ring_start_ps + ring_start_per x T) from
the ring model as an input. The ring recomputed it on a change of ictrl, supply or temperature,
but those changed at time 0 before the parameters were read (ictrl 0: T = 100 ns), and the release
of ring_rst reached the cgate before (or after: the order is the simulator's) the ring's own update.

**Fix.** The ring passes ring_rst and clk_dis to its stage 5 through its own process, which first
recomputes the delays from the present (lagged) ictrl; the lag starts from the first valid
ictrl instead of 0, and its time constant is taken at the target current.

**Runs.** A scratch testbench on the tree before commit 4ea9220 (tb.sv, Icarus and Verilator): before, `fb: 0 rises` in 20 ns after
release; after, 50 rises, f = 2.39234 GHz in both simulators.
