# loop: at a 0.5 ps maximum step the run stopped at loop cycle 30 as the logic's codes moved

**What broke.** The fine-step reference for review 3-2 (`LOOP_TMAX=0.5e-12 signoff sim build/ls/cfg.toml
loop --corner tt --at nmul=15`, patience 8, a frozen copy of the tree before commit 4458bb6) ended with "Timestep too small; time =
1.20073e-07, timestep = 6.25e-25: trouble with node vphy#branch" after 32 minutes. It stopped at loop
cycle 30, 21 ps after ref_clk's edge (120.0516 ns), with 1.38 M iterations. The band search before it
ran through (rng 2, band 150, landing 3.937). The 1 ps and 4 ps runs of the same tree ran to the end.

**Cause.** Not found. The stop falls where the logic's outputs move: 20 ps after the ref_clk bridge's
event (d_cosim `delay=20p`), into the dac_bridge's 10 ps ramps. The tracking gear had just begun
(cycle 29: lock, gear, integral 3.89). This is the place of loop-cosim-step-collapse.md and of item 6 of
loop-corner-aborts.md, now at a step 8 times shorter. ngspice also prints "Reducing trtol to 1 for
xspice 'A' devices" for these decks.

**Fix.** None yet. The loop has no 0.5 ps reference. The step check rests on the band search's
landings at 0.5 ps and on the ring's frequency (loop-deck-cost.md). A `make lock-step` leg at 0.5 ps
fails as a missing run until this is found.

**Runs.** That run's loop.sp, loop.log and loop.txt (to 120.07 ns), not kept.
