# bandwidth, attempt 2: the same transfer after random_jitter's attempt 2

**Row.** bandwidth (model.bandwidth_mhz <= 30 MHz with the noise sources on, worst N), all corners.

**What was tried.** The chain's noise cut at its source: the bias core at 256 fins a cell
(doc/attempts/random_jitter-2.md, in the tree since 1f06505), so that the ring's white frequency noise
walks the phase less a reference cycle. The loop filter of that tree carries the
tracking boost of 4458bb6 (rtl/loopfilter.sv, made for review R7: after 14 equal signs a 1-unit term toward bb,
prop_l on and 32/256 more integral). Same transfer case as attempt 1 (benches/model.py, 9 modulation
frequencies, N = 8 and 15).

**Figures.** Not measured. The model's ring jitters 5.28 ps rms a period at 2.4 GHz at tt (5.45 ss_hot,
5.29 ss_cold, 5.07 ff_hot, 4.95 ff_cold), the DACs still most of it (1.07 ps without them), and the loop
still loses lock under 2 to 5 of the 9 modulations at every corner (verilator_transfer_all_n8: 4, 4,
5, 3, 2 failed checks; n15: 5, 5, 5, 4, 5). The -3 dB readings of those runs (0.66 to 73 MHz) are of
runs that did not hold lock and are not figures. Informative, the loop held: without the DACs' noise
8.4 to 9.4 MHz (N = 8), noise-free 17.9 to 22.9 MHz (N = 8) and 7.6 to 19.2 MHz (N = 15).

**Why.** The phase walk a cycle with the DACs is still about 15 ps (sqrt(S_y T_ref / 2) scaled from
attempt 1 by 5.28 / 7.52) against a proportional step of 1.3 ps. A proportional step that follows the
walk (about 20 ps, 0.6 % of f) would, by the same arithmetic (not run), leave 10 to 20 ps of
deterministic TIE against the tie row's 8 ps, so the loop is not the place to follow this noise; the noise has to fall below about 1.5 ps a period.
That is random_jitter's own limit (5 ps rms, 10 kHz to 150 MHz), whose attempt 3 (doc/attempts/
random_jitter-3.md) reaches an estimated 6.39 ps but cannot yet run in the benches.

**Runs.** `.ci/run` on a clean clone of 4458bb6, the model bench's command.log at each corner.

**Next.** Blocked on random_jitter: the row stays pending until the chain's noise falls (random_jitter
has its three recorded attempts; it waits until the whole specification is
built).
