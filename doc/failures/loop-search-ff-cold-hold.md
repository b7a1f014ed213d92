# loop: the band search at ff_cold ended in "ictrl not settled under the hold"

**What broke.** In the CI run of 1f06505 the loop bench failed at ff_cold before its loop ran: N = 8
with "band search: lc_l run 0, ladder step 3: ictrl not settled under the hold (-0.000287)", N = 15
with "lc_l run 0, ladder step 3: stopped at 1.676e-08 s before 1.744e-08 s".

**Cause.** The bench's, not the circuit's. `loop_codes` runs its ring at the loop's 4 ps maximum
step. At ff_cold the held starts at 4 ps stop 180 ps after the release ("Timestep too small",
xosc.xring.xb.pd1), with 10 GOhm shunts and Sparse or KLU alike (loop-corner-aborts.md, items 4 and
5); their held operating point converges (ictrl 129.061 uA at N = 8). The ladder then went to its
last step, a start from zero at the same 4 ps, which holds the ring 16 ns: at ff_cold ictrl was
still 1.8e-3 below the held operating point at the end of the hold and moved 2.9e-4 over its last 4
ns, so the settling check refused it (N = 8), or the run stopped after the release as the held ones
did (N = 15). Only the two range ends had a fallback to half the step; the run at N x 300 MHz (lc_l)
and the restart run (lc_d) had none.

**Fix.** In benches/lib/searchcodes.py `loop_codes` runs every group (range ends, the run at N x 300
MHz, the restart run) from held starts at the loop's step; a run that none of them simulates is run
at half the step with the whole ladder, the start from zero last (`_held_or_half`; `ring_runs`,
`freq_runs` and `restart_runs` take `from_zero`). The 16 ns start from zero at 4 ps is no longer
tried before the held start at 2 ps. Where no run fails (tt, the hot corners, ss_cold in CI) nothing
changes. At ff_cold the search's ring is then the 2 ps ring at those runs (f about 0.06 % above the
4 ps ring at tt), not the loop's own 4 ps ring.

**Runs.** `loop_codes` called alone with the header and cells of the CI run's folders at the loop's
4 ps (a scratch script on the tree before commit 4458bb6): ff_cold N = 8 rng 0, band 71, word 13.5, preset 8.371 units, landing
8.495, 102 s (the tuning bench's nominal N = 8 at ff_cold: rng 0, band
71, landing 8.71); ff_cold N = 15 rng 1, band 220, word 10.5, preset 2.992, landing 5.792, 117 s
(tuning: rng 1, band 220, 5.83); tt N = 15 rng 2, band 151, word 12.375, preset 4.8672,
landing 5.138, the CI run's figures to the last digit. `signoff sim ... loop --corner
ff_cold --at nmul=8` on the same tree: the search gives the same codes in 124 s and the
bench goes on to its latency run, which stops at 0.346 ns ("Timestep too small", xip.xbias.nd): the
loop deck's own 4 ps limit at ff_cold (loop-corner-aborts.md, item 5), not the search's.
