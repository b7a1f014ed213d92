# glitch: the ring's hold, raised while the ring ran, stopped the transient mid-edge

**What broke.** The glitch bench's first run at tt (seed s101, N = 15, pass A) powers up with the
ring running one reference cycle at full codes under retention, then raises ring_rst again, as the
band search does after every trial window. The transient stopped 38 ps after ring_rst's rise
("Timestep too small", step 5.6e-24 s, "cause unrecorded", 9.244 ns), with ring_rst behind the top's
HB1xp67 still at 0.40 V and fb falling through 0.23 V.

**What the runs show** (copies of the run folder's deck cut at 9.5 ns, one ngspice each, 25 s):
- ring_rst's buffered edge took about 60 ps from 10 % to 60 %: the HB1xp67 drives the hold,
  AOI and pull-down devices of both gating stages, 80 fins of gate.
- The stop came while the stage-5 latch sat between its states: the hold's pull-down fighting the
  running I5, nc5 still high and na5 rising.
- Without mismatch (vtmis 0) the same deck runs through; with the edge 7 ps later the stop comes
  2.6 ps later than before, not 7: the trouble is where the slow edge meets the ring's own edge.
- Gear integration or a 1 ps maximum step runs it through (the latter at 3.6 times the time). Neither
  is a fix: every other transistor bench runs trapezoidal at its own step.
- An ideal 10 ps ring_rst edge, or the kit's BUFx4f_ASAP7_75t_R in place of the HB1xp67, runs it
  through at the same step and method.

**Cause.** A slow hold edge on a running ring: for tens of ps the hold neither holds nor lets the
stage run, and the latch of stage 5 races its own feedback through a half-on pair of gates.

**Fix.** The top drives ring_rst with BUFx4f_ASAP7_75t_R (`cells/saatick.sp`); the other
controls keep the HB1xp67. The glitch deck takes each control's buffer from the top's own lines,
so it tests what the top instantiates.

**Then, a free-running stop.** With the BUFx4f the same run went past the hold and stopped again
at 24.527 ns, 2 ns after retention's release, with the ring running at its N = 15 codes and no
control moving ("Timestep too small", step 5.6e-24 s, "cause unrecorded"; without mismatch it
stopped at 24.336 ns). The bench's maximum step was then period/50, 4.44 ps at N = 15. At 4 ps, the
maximum step of every loop deck (`benches/lib/transloop.py`), the run goes on; gear at 4.44 ps also
does. The bench now runs at 4 ps at both N, as the loop decks do; this part is a step choice, not a
change of the circuit, and the bench's runs at every corner show whether it holds.

**Smallest deck.** The bench's `s101_n15_a.sp` as `signoff sim` wrote it at tt (with a test
configuration that adds the glitch bench to `signoff/saatick.toml`), its stop time cut to 9.5 ns:
the chain, the oscillator, the divider, the PHY's buffer and the clock-stop flops, 25 s on one thread.
