# loop: ff_cold stops with "Timestep too small" at switching edges, at 4 ps and at 3 ps

**What broke.** At ff_cold the latency run stops at 0.346 ns ("Timestep too small", trouble at
xip.xbias.nd; CI run of 4458bb6, ff_cold_nmul_8/lat.log). The loop deck stops at the same instant.

**What the runs show** (`ngspice -b` on copies of that CI run's lat.sp, on the tree before commit bbe708d):
- The stop is tied to the reference edge, not to the bias start-up: with an instant supply, or with
  the gear method, it stops at the same 3.46e-10 s; with no reference edge it runs on.
- With the StrongARM's clock tied low it passes that edge (diagnostic only). The step that fails is
  the one that lands on the driver's corner 50 ps into its edge, while the refbuf's Schmitt stage
  snaps (0.225 V in 4 ps). Moving the first edge to 1 ns moves the stop to the next edge (4.379 ns).
- With the first edge removed it stops 138 ps after the ring's release, as the divider's first 2/3
  cell switches (90 mV/ps, nodes 65 mV below ground).
- The trouble node is always the first node of the netlist (xbias.nd; xip.iref with gear;
  xring.xb.pd1 in the search's ring-only decks), and the step falls to 5e-24 s: the whole solution
  fails, not one node. Likely cause: a Newton iterate at a regenerative edge (Schmitt, StrongARM,
  TSPC) at the fast cold corner leaves the range where the OSDI BSIM-CMG evaluates finitely, and the
  retries start from that iterate. Not proven (no per-device trace in ngspice).
- At a 3 ps step the latency run passes (N = 8 codes), but the whole bench at 3 ps
  (`LOOP_TMAX=3e-12`, `python3 benches/loop.py` with signoff's header and netlist at ff_cold N = 8)
  stops at 20.099 ns, just after the release.

**Fix.** None in the bench: held start, initial conditions and the reference's first edge only move
the stop. Needs a smaller step at ff_cold (2 ps: about twice the 4 ps cost, over the cap) or cells
whose edges Newton follows at 4 ps (refbuf, StrongARM, divider), which were not changed.
