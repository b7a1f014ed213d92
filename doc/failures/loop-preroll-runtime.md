# loop: the bench still ran over its 12-minute cap

**What broke.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=15` and `--at nmul=8`
(a copy of the tree before commit 1f06505) were both stopped at the 12-minute cap, N = 15 at 222 ns of its 245 ns loop run and
N = 8 at 240 ns, with about eight simulations sharing the machine.

**Where the time goes.** The loop deck cut at 70 ns (cycle 0 at 30.3 ns), tt N = 15, `rusage all`
(scratch decks e0.sp, e1.sp, e2.sp on the same tree):

| | time points | rejected | Newton iterations | per point | analysis |
|---|---|---|---|---|---|
| sparse solver, 0 to 70 ns | 17,882 | 1 | 66,403 | 3.71 | 202.5 s |
| KLU, 0 to 70 ns | 17,885 | 2 | 59,795 | 3.34 | 174.3 s |
| KLU, held pre-roll 0 to 30.2 ns | 7,750 | 2 | 17,247 | 2.23 | 45.5 s |
| KLU, running ring 30.2 to 70 ns | 10,135 | 0 | 42,548 | 4.20 | 128.8 s |

The maximum step (4 ps) sets the time points, not the truncation error: 70 ns / 4 ps = 17,500, and
the logic's events and the reference's corners add about 2 %. Device evaluation (BSIM-CMG through
OSDI, about 540 instances) is 88 % of the time, 2.6 ms an iteration. The running ring needs 4.2
Newton iterations a point with or without the logic: the ring, divider and DAC deck alone takes 4.36
(exp/ring/r0.sp), so the d_cosim exchange costs no iterations. Tolerances barely move the count
(vntol 1e-5: -1.2 %, reltol 2e-3: -3.4 %, chgtol: 0), so they were left at their defaults.

**Fix.** Nothing that moves the measured ring or the logic's cycles:
- Shunts of 1 TOhm on every node (`rshunt=1e12`, 0.7 pA at 0.7 V against microamps in the bias
  branches): the held divider's leakage-only nodes at -40 C took 59,462 iterations and 500 rejected
  points for the 8 ns latency run at ss_cold (141 s); with the shunts 6,135 and none (19 s), with the
  release-to-div latency 220.83 against 220.91 ps and the ring's period within 1e-5.
- A shorter held pre-roll: reference edges 0..6 (reset and the preset writer's register writes, the
  ring held) come 1.62 ns apart instead of 3.33 ns, so edge 6, where the presets reach the DACs, is at
  10 ns instead of 20.3 ns; from edge 6 on the reference runs at 300 MHz as before, so the DACs have
  the same time to settle before the release and cycle 0 is edge 9 as before, now at 20.05 ns.
- The run ends 0.3 ns after ref_clk's edge at cycle 64, the last edge the figures read, instead of
  half a reference period after the driver's edge (1.4 ns less).
- go and rst_n rise three quarters into their reference interval: at its middle, where the
  reference's falling edge starts, the two breakpoints lay 3e-16 s apart and the tt N = 8 run
  stopped there ("Timestep too small", 9.19 ns, doc/failures/loop-corner-aborts.md).

The shunts, the shorter pre-roll and the earlier end together, tt N = 15 from the same codes,
against the same deck without them, both with KLU, aligned at cycle 0 (exp/pre1, `python3
tools/cmp2.py e1.txt pre1/loop.txt ...`): clk_out's edges within 0.12 ps over 36 ns of loop, f over
the second half 1.9e-6 apart, div within 0.18 ps, the thermometer count, integral, recentring code,
lock and gear identical. The whole tt N = 15 run with every cut gave lock_cycle 44 and
0.524 mW as the `make lock` run on the tree before commit 4ea9220 did, on the same logic and start (3.96 units above the
landing), and TIE 2.65 against 2.84 ps.

**Taken, then dropped.** KLU (`.option klu`): in the 70 ns piece 10 % fewer iterations and 14 % less
time (factor and solve 11.1 s against 19.2 s), clk_out's edges within 0.09 ps over 40 ns of running
ring and f within 5e-7 (a thermometer unit is about 1e-3); but it stopped loop runs at cycle 0 at
ss_cold and, on an interim logic of the tree before commit 1f06505, at tt (doc/failures/loop-corner-aborts.md). The runs in the
table below up to ff_hot used it; ss_cold used the sparse solver.

**Not taken.** A longer maximum step (review 3-2: the landing already moves by 0.74 unit between 2
and 1 ps); tolerances; a shorter run (TIE is read over cycles 54..64 and the spur over 32..64); the
PHY's buffer as a lumped load (32 of the 540 devices, but it is the specified load). The reference
edges cut into ten pieces (same waveform, shorter steps around the BBPD's switching) made tt N = 15
stop at cycle 0 and did not help ff_cold: dropped.

**Still over.** The whole bench with these cuts (`signoff sim signoff/saatick.toml loop --corner C
--at nmul=N` in copies of the tree, eight to eleven simulations sharing the eight cores; the logic
of 011120b, or a later logic of the tree before commit 1f06505):

| corner, N, logic | solver, logic delay | bench | search | loop run | time points | iterations |
|---|---|---|---|---|---|---|
| tt, 15, 011120b | KLU, 5 ps | 724 s | 39 s | 659 s | 59,650 | 240,876 |
| tt, 8, 011120b | KLU, 5 ps | 673 s | 39 s | 608 s | 59,662 | 217,240 |
| ss_hot, 15, 011120b | KLU, 5 ps | 808 s | 42 s | 740 s | 59,499 | 231,445 |
| ss_hot, 8, 011120b | KLU, 5 ps | 642 s | 35 s | 581 s | 59,688 | 212,710 |
| ff_hot, 15, 011120b | KLU, 5 ps | 922 s | 48 s | 849 s | 59,521 | 240,182 |
| ff_hot, 8, 011120b | KLU, 5 ps | 805 s | 52 s | 723 s | 59,519 | 215,776 |
| ss_cold, 15, 011120b | sparse, 5 ps | 847 s | 76 s | 744 s | 59,491 | 241,024 |
| ss_cold, 8, 011120b | sparse, 5 ps | 804 s | 105 s | 656 s | 59,641 | 222,232 |
| tt, 8, later | KLU, 5 ps | 661 s | 43 s | 590 s | 59,651 | 217,106 |
| tt, 15, later | sparse, 20 ps | 764 s | 38 s | 699 s | 59,734 | 241,153 |

The runs on the tree before commit 4ea9220 (seven other simulations, older logic and codes) took
867 s (tt N = 15, 242,066 iterations at a 4.04 ps step) and 871 s (tt N = 8, 231,607). The
iterations fell by 0.5 to 6 % (the shorter pre-roll and end); with the sparse solver, which the
bench keeps, an iteration costs what it did; the rest of the difference is the machine's load, which
moved the time an iteration between 2.7 and 3.6 ms. About 240,000 iterations need 1.7 ms an iteration for the
whole bench to fit eight minutes with the search (35 to 105 s) and the latency run (15 to 30 s):
the bench does not fit eight minutes on this machine, and fits twelve only when it is lightly
loaded (an ss_hot N = 8 run was stopped at the cap at 200 of 234 ns; the same run took 642 s
later). The remaining levers are fewer devices evaluated at every point (divider 116 and
thermometer DAC 114 of about 540) and a shorter run, which the windows (TIE over cycles 54..64,
spur over 32..64) do not allow.
