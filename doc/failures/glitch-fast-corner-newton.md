# glitch: at the fast corners the free-running ring stops the transient at a 4 ps step

**What broke.** At ff_cold the glitch bench's first run (seed s101, N = 15, pass A) stopped 620 ps
after the ring's release at its N = 15 codes ("Timestep too small", step 5e-24 s, trouble with node
xbias.nd, 23.162 ns), with no control moving. An earlier form of the bench, which let the ring run
one reference cycle at full codes, stopped in the same way 110 ps after that release (5.987 ns).
At ff_hot pass A ran through at 4 ps, and pass B stopped in the same way at 20.389 ns, 1.2 ns into
its stop sweep with the ring running at its N = 15 codes.

**What the runs show** (copies of the run folder's deck, cut at 24 ns, one ngspice each):
- Every step before the stop is the 4 ps maximum; then no step down to 5e-24 s converges. The
  trouble node is the netlist's first node, as in `loop-ff-cold-newton-poison.md`: the whole
  solution fails, not one node.
- At the stop the fastest node is the stage-5 gating latch's I6 output (xring.x5.nb, 57 mV/ps, 0.105
  to 0.334 V in one step), with fb falling through 0.31 V; the AOI's series nodes y1 and y2 move
  with it. At tt the same node (in the retention stage) was the fastest at the stop of
  `glitch-ring-hold-slow-edge.md`.
- Without mismatch (vtmis 0) it stops as well (6.263 ns in the earlier form); without the XSPICE
  stop generator (stop_req a 0 V source) it stops at the same 23.162 ns, so the generator and its
  trtol of 1 play no part.
- At a 2 ps maximum step, or with gear integration at 4 ps, the same deck runs through 24 ns.

**Cause.** Not proven. The likely cause is the one of `loop-ff-cold-newton-poison.md`: at the fast
cold corner a Newton iterate at a regenerative edge (here I6 of the gating latch, 24 and 16 fins,
driving nb through the whole swing in 4 ps) leaves the range where the OSDI BSIM-CMG evaluates
finitely, and every retry starts from it.

**What the bench does.** It runs ff_cold and ff_hot at a 2 ps maximum step (`TMAX_CORNER` in
`benches/glitch.py`) and the other corners at 4 ps. This is a step choice that lets the row be
measured at the fast corners, not a fix: the circuit fix (a gating latch whose I6 edge Newton follows at
4 ps at ff_cold) changes the ring's load on fb, and so its tuning curves, the search's tables and
the model's parameter files, which all have to be generated again; that is not done yet
(`signoff/pending`, key `wireload`).

**Smallest deck.** The bench's `s101_n15_a.sp` as `signoff sim` wrote it at ff_cold (with a test
configuration that adds the glitch bench to `signoff/saatick.toml`), cut at 24 ns, with the XSPICE
stop generator replaced by a 0 V source: 90 s on one thread to the stop.

**Again at tt with doubled wire loads.** In the doubled runs of `make wireload` on 3e2be4a
(`--at cwire_osc=0.3e-15`), the tt run's N = 8 pass B stopped at 95.891 ns ('Timestep too small',
step 5e-24 s, "cause unrecorded") at the 4 ps step, 28 ps after the retention-release request of
the N change's second step (8 -> 15: the ring released at 92.53 ns under retention at the N = 15
codes, retain_req falling at 95.863 ns). The N = 15 runs and the N = 8 pass A gave figures
(narrowest pulse 51.78 % at N = 15). The run gives no figure for runt_free or stops_low at tt
doubled; its deck is `s101_n8_b.sp` of that run folder, not cut down yet.
