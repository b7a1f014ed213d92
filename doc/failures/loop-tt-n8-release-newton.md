# loop: tt N = 8 stopped at the ring's release: the retention stage's first freeze

**What broke.** In the CI run of 08dff58 (search tables generated on the cells of b43cb8c), the
band search at tt N = 8 gives rng 0, band 88, nine thermometer units on and rc 128 (preset 9.156 units, landing 9.232). The
latency run at these codes stops 178 ps after the release of ring_rst and div_rst ("Timestep too
small", step 5e-24 s, trouble at xip.xbias.nd), so the lock row has no figure at tt N = 8. With the
latency run alone at a 3 ps step (a copy of the bench), the loop run at 4 ps then stops in the same
way just after its own release (19.87 ns, "cause unrecorded").

**What the runs show** (`ngspice -b lat.sp` on a copy of the CI run's tt_nmul_8 folder, 36 s):
- The bias nodes do not move (nd 0.21987 V to 7 digits from 1 ns to the stop). The trouble node is
  the netlist's first node, as in `loop-ff-cold-newton-poison.md`, so the whole solution fails.
- With the release 7 ps later the stop comes 7 ps later (6.1848 ns), so it follows the circuit's
  own trajectory after the release.
- At the stop the divider's second cell's clock falls at 57 mV/ps, the first cell's node xa rises
  at 31 mV/ps, the retention stage's internal nodes sit up to 69 mV above the supply and the ring's
  gating stage's internal node y2 reaches 82 mV below ground.
- A 3 ps maximum step or the gear method runs the latency deck through. Neither is a fix: the
  search and the tuning bench run at 4 ps with the trapezoidal rule, and the loop's landing moves
  with the step (review 3-2).

**Cause.** The retention stage. Its hold was tied to vss, so with fb held low from power-up the
stage stayed transparent and clk_out sat at the supply under retention (review 4-17). The ring's
release then gave the stage its first high input, and the transient stopped during that first
freeze. With clk_retain low in the same deck (diagnostic only) the latency run goes through. With
the divider held, or without the PHY's buffer, it stops at the same instant.

**Fix.** The retention stage's hold is ring_rst (`cells/osc.sp`, and the same in the model). The
logic raises ring_rst only under retention, so the stage is forced to its frozen state (clk_out
low) while the ring is held, and the release sees no freeze. The latency deck then runs through,
with clk_out below 0.1 mV from 0.3 ns on. In the CI run of 156fecf (tables and parameter files generated on the
new cells) the loop at tt locks at 26 (N = 8) and 28 (N = 15).

**Smallest deck.** The run folder's `lat.sp` (the analog IP alone at constant codes, 8.33 ns, 36 s
on one thread), as `signoff sim signoff/saatick.toml loop --corner tt --at nmul=8` wrote it on
08dff58; that run stopped there about three minutes in.
