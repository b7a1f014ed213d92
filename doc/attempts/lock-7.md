# lock, attempt 7: the retention stage held by ring_rst

**Row.** lock_typical and lock (loop.lock_cycle <= 30), div 100 ps late at N = 15 and 100 ps early
at N = 8, 64 reference cycles, cycle 0 checked at 100 +- 5 ps in the acquisition gear.

**What was tried.** The retention stage's hold moved from vss to ring_rst (`cells/osc.sp`, and the
same in the model). With the search tables generated on the cells of b43cb8c the tt N = 8 latency
run stopped at the stage's first freeze after the ring's release
(`doc/failures/loop-tt-n8-release-newton.md`). The search tables and the model parameter files were
then generated again on the new cells, and the logic bench's listed misses recorded again.

**Figures.**

| Tree | tt (N = 15 / 8) | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 08dff58 (hold tied low), CI run | 31 / no figure | not locked / 39 | 27 / 32 | stops | 22 / 34 |
| e66d6c3 with the tables of 08dff58, `signoff sim` at tt | 28 / 26 | | | N = 8 stops | |
| 156fecf (tables and parameters of e66d6c3), CI run | 28 / 26 | 31 / 37 | 26 / 33 | stops | 61 / 30 |

TIE at tt is 2.814 / 2.702 ps and spur -70.3 / -80.91 dBc. At ss_cold N = 15 the run locks at 31
from a landing of 1.241 units, with 16.27 ps of TIE.

**Why not met.** lock_typical is met. The lock row still misses at every other corner. ff_cold stops
at the first reference edges (`doc/failures/loop-ff-cold-newton-poison.md`), ss_cold N = 15 starts
below landing_low's 3 units, the early sign takes 30 to 37 cycles outside tt, and ff_hot N = 15
moved from 22 to 61 for a landing 0.002 unit away, so the shift to tracking is marginal
(`doc/failures/rtl-tracking-creep-after-shift.md`).

**Next.** The shift to tracking must wait for the phase at the detector's zero (attempt 6's next
step), and the cold corners need their own fixes: the landing at ss_cold N = 15 and Newton at the
ff_cold reference edges.
