# por: the hysteresis device's release stopped the transient

**What broke.** The first power-on hold (commit 2d13d87) had a feedback PMOS from vdd to the
detector node a, gated by inv1's output b, so that the release on the way up (0.46 to 0.61 V over
the five corners, DC) came back only near 0.3 V on the way down. In `make por` (benches/por.py, the
cell alone, 10 fF on its output) the transient stopped with 'Timestep too small' at the release:
at ss_hot at 0.2275 ns on the 0.2 ns supply ramp (node x1.a) and at ff_cold at 1.814 ns on the 2 ns
ramp (node x2.a), with steps of at most 1 ps as with 0.1 ns. Node a has only device capacitance, and
through the feedback device the release is a regenerative edge on it.

**What was tried.** 1 fF from a to vss ran at all five corners, 5 fF stopped again at ff_cold; a
200 kOhm resistor in series with the feedback device stopped at tt, and with the 1 fF as well at
ff_cold (scratch copies of the bench's deck on the same cell). None of these is shown to solve at
every corner by more than luck in the step sequence.

**Fix.** The feedback device is removed (commit 8434314). The release is then a plain comparison of a
with inv1's threshold: 0.38 (ff_hot) to 0.55 V (ss_cold) in DC, and on the way down the hold comes
back at the next 5 mV step of the sweep. A droop of the supply to that level would hold the ring; no
droop has been simulated. `make por` on 8434314 runs at all five corners without a stop.
