# loop: the time step collapsed at loop cycle 0 with the logic's outputs 1 ps after its inputs

**What broke.** With the logic of 18:05 to 18:31, three loop runs aborted with "Timestep too small;
... timestep = 5e-24: cause unrecorded": tt N = 15 at a 4 ps step (`make lock-step` leg, 30.363 ns),
ss_cold N = 15 (30.337 ns) and a tt phase-step run (37.02 ns), each about 12 ps after a ref_clk
rising edge, where the logic moves the thermometer, prop_s, prop_l and state at once (cycle 0 of
the loop). The same deck at 2 ps and 1 ps ran through; the first loop decks (logic of 17:46) too.

**Cause.** Not found in full. The collapse comes at the same time with the code edges at 10 or 20 ps
and with a 1 TOhm shunt on every node, so neither the DACs' switching nor a floating node sets it;
it follows the d_cosim output delay: the logic's outputs 1 ps after the ref_clk bridge's event.

**Fix.** d_cosim `delay=5p` in benches/loop/loop.sp: the 32 ns piece of the failing deck runs
through (it stopped at 30.363 ns with 1 ps). The logic's outputs move 4 ps later in a 3.33 ns cycle;
the kit's flops take 20 to 50 ps from clock to output, so 5 ps is still faster than the product.
Runs: /work/runs/loop/tree_step/build/lock_step/N15_4ps/spec/loop/tt_nmul_15.0/{a,b,d,e}.sp, 18:50.
