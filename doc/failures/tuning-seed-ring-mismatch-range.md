# tuning: seed s104 cannot reach 2.4 GHz at tt (f at the lowest code 2.80 GHz)

**What broke.** Over the 8 named seeds at tt the ring's frequency at the same ictrl ranges from
0.79 (s101) to 1.17 (s104) times the nominal netlist's (S2 ratio at the N = 8 threshold; 0.86 to
1.12 at N = 15). s104 then runs at 2.80 GHz at the lowest code (rng 0, band 0, count 0): f_min_ghz
fails its 2.4 GHz row, and N = 8 and 9 cannot land (the search bottoms out at band 0; the landing
code is extrapolated far below 0 and pulls code_min with it). With the old preset the first run never
got past s103 (1.11), so this was not seen before.

**Cause.** S2 reads f at the DC ictrl that actually flows, so the DAC's offsets are out of this ratio:
it is the ring itself and its bias head (ringbias mirror into the starving devices) under 10 mV sigma
offsets. The DAC span (bias range x1 to x2.37, band, thermometer) is fixed against the nominal ring
and leaves no room below for a ring 17 % fast.

**Fix (not in this bench; a change to the oscillator or bias cells).** Reduce the ring's spread at fixed ictrl
(larger or more fins in the bias head and starving mirrors, which the offsets scale with) or extend
the lowest range below x1 by the measured spread (about 0.8), then rerun. The bench reports it as it
is: f_min_ghz, code_min and landing_N8/N9_code_lo.

**Run.** `signoff sim signoff/saatick.toml tuning --corner tt` on the tree before commit e1dca2f
(command.log: `# s104:` line, ratio
1.17461 / 1.12340 at the thresholds of N = 8 / 15).
