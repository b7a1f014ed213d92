# model: lock after cycle 30 from a phase error of either sign, landings 3 to 12

**What broke.** The model bench's acquisition sweep (`acq`, 60 runs an N at N = 8 and 15) starts
the loop from the band search's range and band with its integral preset at every landing from 3
to 12 units, and div 100, 115 or 130 ps late or early at the StrongARM. Every run locks, and
none clips or falls back to a search, but the lock flag rises after cycle 30 in 38 to 63 % of the
runs. Most of the late runs start with div early.

| corner | late runs of 120 | div early | div late | worst cycle |
|---|---|---|---|---|
| tt | 50 | 43 | 7 | 43 |
| ss_cold | 75 | 57 | 18 | 45 |
| ss_hot | 69 | 51 | 18 | 48 |
| ff_cold | 48 | 42 | 6 | 42 |
| ff_hot | 45 | 40 | 5 | 43 |

The logic before its acquisition change (the tree before the merge of the loop filter's slew
limits) gave 56 late runs at tt (worst 39) and 68 at ss_hot (worst 43), so the change removed the
clipping of 4-19 but did not bring every start within the row.

**Cause.** Not traced to the cycle. At tt N = 15 the div-early starts lock at cycles 28 to 43 and
the div-late starts at cycles 24 to 34, with the slowest at the ends of the landing range (3 and
12).
The lock cycle here is the first reference edge after which the testbench reads the flag high,
one edge later than the logic sets it, so the figures are at most one cycle pessimistic.

**Fix.** Open. The slew's strength for div early and the lock detector's window after the first
crossing are the logic's to tune, with the model bench's `acq_late_runs` as the test. The figure
is printed, not held by a row, because the lock row is the transistor loop's.

**Runs.** `signoff sim signoff/saatick.toml model --corner C --out build/fin_C` on the merged tree
of b300fbb (the loop filter of 4853ef9), all five corners. The logic before the change:
`build/m1_tt` and `build/m1_ss_hot` on the logic of 2455d0f.
