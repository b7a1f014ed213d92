# lock, attempt 6: gear 1's integral step after the crossing

**Row.** lock_typical and lock (loop.lock_cycle <= 30), with div 100 ps late at N = 15 and 100 ps
early at N = 8, 64 reference cycles, cycle 0 checked at 100 +- 5 ps in the acquisition gear. The
logic bench's acqsign case (landings 3 to 12, both signs, 100 to 130 ps, five corners) follows the
same tail.

**What was tried.**
- Gear 1's integral step halved from 64/256 to 32/256 a cycle, the same as gear 2's. After the
  crossing, gear 1 returns the slew's overshoot and gear 2 returns gear 1's. Both returns are
  phase transients of about the same length and opposite sign, so with equal steps their learning
  largely cancels instead of leaving gear 1's 0.5 to 0.75 unit for gear 3 to remove.
- Gear 1's step at 48/256, between the two.
- Variants of the same idea, screened in the cycle model (`tb_acq +sign`, worst lock cycle over
  nine starts per cell) and then in the logic bench: other gear 1 to 3 steps, HRUN 10 to 16, no
  integral step on the decision at a sign change, and learning only after a gear's own first sign
  change.

**Figures.**

The cycle model's sign sweep as `make -C rtl acq` runs it (`tb_acq +sign`, cells that lock by cycle
30, of 190) and the logic bench, `python3 benches/logic.py --dir build/lgN --only acqsign` (starts
that lock by cycle 30, of 420). G_KI is given as gear 3 / gear 2 / gear 1 in 1/256 unit. All on
the tree of commit 08dff58 with only rtl/loopfilter.sv changed.

| Loop filter | cycle model cells | logic bench starts |
|---|---|---|
| 8 / 32 / 64 (the tree) | 72 | 227 (worst 42 cycles) |
| 8 / 32 / 32 | 94 | 259 (worst 45) |
| 8 / 32 / 48 | 55 | 250 (worst 44) |
| 8 / 32 / 32, HRUN 12 | 103 | 261 |
| 16 / 32 / 32 | 48 | 263 |
| 12 / 32 / 32 | 65 | 257 |
| 8 / 36 / 32 | 80 | 233 |
| 8 / 32 / 24 | 47 | 235 |
| 8 / 32 / 48, no step at a sign change | 98 | 233 |
| 8 / 32 / 32, no step at a sign change | not run | 231 |
| 8 / 32 / 64, gears learn after their first sign change | 0 | not run |

With 8 / 32 / 32 the full logic bench (`python3 benches/logic.py --dir build/lgall`, 161 runs)
failed only in acqsign, and only on starts that lock after cycle 30. Its sweep case gave 1 of 132
presets by cycle 30 (worst 126 cycles). On the tree, `python3 benches/logic.py --dir build/lgrec
--record-misses` gave 0 failures with 193 listed misses (227 of 420 acqsign starts, worst 42) and
the sweep case 2 of 132 (worst 130). That run rewrote tests/cases/logic_acqsign_misses.txt, whose
previous list came from the tree before commit 08dff58. `make -C rtl test` gave 160 passed and
`python3 tests/run_meas.py` 243 passed with either loop filter.

Transistor loop, `signoff sim signoff/saatick.toml loop --corner tt --at nmul=N`:

| Tree | N = 15 (div late) | N = 8 (div early) |
|---|---|---|
| 08dff58 | 31 (shift and flag at 31, TIE 2.67 ps, spur -70.6 dBc) | stops in the latency run |
| 08dff58 with 8 / 32 / 32 | not locked in 64 (shift 23, flag 26, final mean 11.8 ps, last 10 cycles 13.5 ps p-p) | stops in the latency run |
| 08dff58 with 8 / 32 / 48 | 31 (shift and flag at 31, TIE 3.45 ps, spur -70.9 dBc) | not run (the same latency deck) |

At N = 8 the latency run (lat.sp, the analog IP alone on the search's codes rng 0, band 88,
thermometer 9) stops 0.18 ns after the ring's release at 6.18 ns with "Timestep too small",
trouble node xip.xbias.nd. That deck holds no logic, so every loop filter meets the same stop on
this tree. The figures of attempt 5 (N = 15 29, N = 8 32) came from an earlier tree. Commit
08dff58 regenerated the search tables since then, and we have not checked which codes that tree's
search chose.

**Why not met.**
- The tree itself now misses at N = 15 (31) and cannot run N = 8.
- With 8 / 32 / 32 the acquisition is shorter at N = 15 (the shift comes at 23 instead of 31), but
  tracking starts with the phase about 3 ps off the detector's zero after a count of 7 from the
  delta-sigma at cycle 24. With the integral near its balance and only prop_s acting, the phase
  then creeps back at 0.1 to 0.2 ps a cycle. After 14 cycles on one side the tracking boost fires
  and ends with the integral 0.3 unit low, which repeats the creep at +15 ps through the end of
  the run. The run is in lock from cycle 26 but fails the +-10 ps window at its end.
- The logic bench gains 32 starts and keeps every other case, but its spread of lock cycles (23 to
  45) shows that the gain is not a margin. The figure moves by 2 to 26 starts for steps of 4/256.
- With 8 / 32 / 48 the N = 15 run follows the tree's path to the shift at cycle 31 and reaches
  the same figure, so the row is still missed by one cycle.

We did not take 8 / 32 / 48 into the tree. It only equals the tree's N = 15 figure on the
transistors, it raises TIE at N = 15 from 2.67 to 3.45 ps, and its gain in the logic bench (250
against 227 of 420 starts, 170 listed misses against 193, sweep case 2 of 132 with worst 125, `make
-C rtl test` 160 passed) lies within the spread that small steps of G_KI give. Without a transistor
figure at N = 8, a change of the loop filter would also move the model rows unchecked. The tree
keeps 8 / 32 / 64.

**Next.**
- The tail after the shift is now the larger share: tracking's pull-in with prop_s alone is about
  1.2 ps a cycle at N = 15 at most, and near zero when the integral sits at its balance. The shift should wait until
  the phase is at the detector's zero with both signs seen in the last cycles (two sign changes in
  a row, not two over a slow residual), or the boost should hand back its mean as prop_l does.
- The N = 8 latency stop must be solved on the cells before the early sign can be measured at tt.
