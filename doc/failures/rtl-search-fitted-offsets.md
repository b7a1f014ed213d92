# rtl: the search's offset tables held the loop bench's own offsets

**What broke.** Review 4-5. DOFF_TAB carried the loop bench's offset at tt on top of the tuning
bench's D(N) (1.11 unit at N = 15, -0.10 at N = 8), and K_LO and K_HI at N = 8 to 10 were fitted
to the loop bench's starts at the corners. KS_TAB still came from a tt table measured before the
ring redesign. A numerical property of one bench had become a constant of the product.

**Cause.** The loop's start missed its landing by about a unit at N = 15, and the offset was put
where it closed the gap. Most of that gap came from the replica of the old tuning bench
(tuning-range-replica.md), which the loop's search shared, and not from the circuit.

**Fix.** The tables are written by `benches/tuning/gen_pkg.py` (`make search-tables`) from the
tuning bench's nominal runs at the five corners. Nothing of the loop bench enters them.
- DOFF_TAB is D(N) at tt and KS_TAB is ceil(6 + D(N)).
- X_TT_TAB holds the codes found at tt, and K_HI and K_LO are least-squares fits of D at the
  other four corners against the codes found there.
- RNG_STEP is the range step that leaves the smallest worst residual (91 codes, 0.60 unit).
- The generated block in `rtl/saatick_pkg.sv` names the generator and the tree of its runs, and
  `gen_pkg.py --runs DIR --check` fails when the package differs from a set of runs.

| N | D(N) before (units) | D(N) now | k_s before | k_s now |
|---|---|---|---|---|
| 8 | 4.71 | 4.91 | 12 | 11 |
| 11 | 5.40 | 4.98 | 11 | 11 |
| 13 | 6.36 | 5.64 | 10 | 12 |
| 15 | 7.32 | 6.38 | 10 | 13 |

The higher k_s at N = 13 to 15 lifts the landings there by two to three units, so the tt landings
now lie between 5.2 and 9.8 over the nine samples (3.3 to 10.1 before).

**Loop without the fitted values.** tt, N = 15 (64 cycles, the loop bench of the merged tree): the
search gives rng 2 band 150 and a start 0.045 unit below its own landing estimate. The loop
settles at 8.08, so the start lay 0.78 unit below the loop's landing. That error is the
thermometer count's own effect on f at rng 2 (tuning-count-dependence.md, 0.69 unit at the 2 ps
step) plus about 0.1 unit from the loop deck's 4 ps step. The loop locked at cycle 29 with TIE
2.407 ps and spur -72.1 dBc. The margin of one cycle is thin, and the count dependence is the
next thing to mend.

At N = 8 the bench now starts div 100 ps early. The search gives rng 0 band 88 and a start of
9.152, 0.14 unit above the loop's landing of 9.008, yet the shift and the lock flag came at cycle
51 (lock row missed, spur not measured). With the start that close, the miss lies in the
acquisition from a phase error of this sign (review 4-19), not in the tables (1722 s wall).

**Runs.** `python3 benches/tuning/gen_pkg.py --runs DIR` on the nominal runs of the five corners
(`TUNING_SAMPLES=nominal signoff sim signoff/saatick.toml tuning --corner C`, tree b9158c1). Loop:
`signoff sim CFG loop --corner tt --at nmul=15` with patience 3, on 6950470, a merge of df7c2e5
with the 64-cycle loop bench and the revised logic and tdac (2008 s wall at a load of 8).
