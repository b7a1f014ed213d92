# jitter: an RC filter on the DAC's gate line cannot both filter and settle in the search

**What broke.** A resistor (20 MOhm) and a capacitor (0.25 pF) between the tdac's input diode and
its always-on mirror (the gate line that carries all the DAC chain's noise into ictrl), with a
bypass switch for the band search, left the DAC share at 21.3 ps at tt (from 27.9; N = 8, the
loop transfer of the model run at tt on the tree before commit 4ea9220), 21.0 ps of it the resistor's own thermal noise.

**Cause.** kT/C. Below the filter's corner the gate line carries the resistor's 4kTR, which the
mirror turns into relative current noise 4kTR (gm/I)^2 (gm/I about 24 /V): 2e-10 /Hz of y at
20 MOhm. The loop removes it only as |1 - H|, which the measured transfer leaves at 0.004 to
0.006 between 0.1 and 1 MHz. Keeping 4kTR (gm/I)^2 under the diodes' own 1e-13 /Hz needs
R <= 10 kOhm, so a corner near 1 MHz needs C >= 16 pF. The band search moves this line at every
band and range step and releases the ring SETTLE = 3 reference cycles (10 ns) later; the line's
only drive is the tdac's input diode (icomp 3 to 15 uA, gm 0.1 to 0.4 mS), so 16 pF settles in
C/gm = 40 to 160 ns, bypass or not. A switch in series with the capacitor (to leave it out during
the search) adds its own 4kT R_on unfiltered; R_on would have to be under 100 Ohm. A capacitor
where no code moves the line (bias's node nd) filters only bias's core, at a power-up settling
estimated (not simulated) at about 0.8 us.

**Fix.** No filter: the branches before the last mirror carry more current instead (relative
noise goes as 1/current; attempt 2, doc/attempts/random_jitter-2.md).

**Runs.** Scratch scripts on the tree before commit 1f06505 (not kept): dn.py (per-device .noise of the chain, cells of 011120b),
dn2.py with the filtered tdac (dn2_tt.*), jit.py (the integral over the measured transfer).
