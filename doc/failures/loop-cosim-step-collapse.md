# loop: the time step collapsed at loop cycle 0 with the logic's outputs 1 ps after its inputs

**What broke.** With an interim logic on the tree before commit 4ea9220, three loop runs aborted with "Timestep too small;
... timestep = 5e-24: cause unrecorded": tt N = 15 at a 4 ps step (`make lock-step` leg, 30.363 ns),
ss_cold N = 15 (30.337 ns) and a tt phase-step run (37.02 ns), each about 12 ps after a ref_clk
rising edge, where the logic moves the thermometer, prop_s, prop_l and state at once (cycle 0 of
the loop). The same deck at 2 ps and 1 ps ran through; the first loop decks (an earlier logic of that tree) too.

**Cause.** Not found in full. The collapse comes at the same time with the code edges at 10 or 20 ps
and with a 1 TOhm shunt on every node, so neither the DACs' switching nor a floating node sets it;
it follows the d_cosim output delay: the logic's outputs 1 ps after the ref_clk bridge's event.

**Fix.** d_cosim `delay=5p` in benches/loop/loop.sp: the 32 ns piece of the failing deck runs
through (it stopped at 30.363 ns with 1 ps). The logic's outputs move 4 ps later in a 3.33 ns cycle;
the kit's flops take 20 to 50 ps from clock to output, so 5 ps is still faster than the product.
Runs: copies a, b, d and e of the deck of `make lock-step N=15` (4 ps, tt) on the tree before commit 4ea9220.
