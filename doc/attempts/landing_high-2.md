# landing_high, attempt 2 (search windows): band and fine steps at W = 48, range steps at 16

**Row.** landing_high (tuning.code_max <= 12), all corners, N = 8..15 over the nominal netlist and
seeds s101..s108.

**What was tried.** The same prototype as doc/attempts/landing_low-3.md (a patch on the tree before commit 1f06505,
not committed): W = 48 for the band and fine steps, W_RANGE = 16, k_s = 9, 10, 10, 10, 10, 11, 11,
12 for N = 8..15 (N = 8 one lower than before: ff_cold's and tt's N = 8 landings reached 12.03).

**Figures** (`signoff sim signoff/saatick.toml tuning --corner C`, copies of the tree before commit 1f06505 with
the patch):

| corner | code_max W = 32 (attempt 1) | code_max W = 48 | highest sample |
|---|---|---|---|
| ss_hot | not printed (highest 9.05) | 8.882 | |
| ss_cold | not printed (highest 14.43, s105 N = 10) | 14.658 | s105 N = 10 (rng 0 band 127) |
| ff_cold | 12.027 | 12.177 | s107 N = 14 (rng 1 band 125) |
| tt | 12.000 | 13.546 | s105 N = 13 (rng 1 band 127) |
| ff_hot | 11.687 | 12.321 | s105 N = 15 (rng 1 band 159) |

**Why it still misses.** (1) ss_cold: three landings over 12 (s105 N = 10 14.66 and N = 12 12.95,
s104 N = 9 12.44), and tt: one (s105 N = 13 13.55; 5.02 at W = 32, on band 128), sit on bands whose
next step up is 8 to 13 units. From the runs' own operating points: ss_cold s105 rng 0 band 127 ->
128 1.09 % of ictrl at count 11 (10.8 units), rng 1 band 127 -> 128 1.04 % (12.7 units), s104 rng 0
band 75 -> 76 0.70 % (10.0 units); tt s105 rng 1 band 127 -> 128 0.83 % (about 8.5 units); a unit
is 0.07 to 0.10 % of ictrl there. A landing lies anywhere in (k_s - D, k_s - D + step], so the
9-unit window must hold the spread of D over the corners plus the largest step, and the step alone
reaches 8.5 to 12.7 units on these seeds: no k_s or window holds it. The band DAC's mismatch steps
(doc/failures/dacs-banddac-mismatch-steps.md, open) must come down to about 5 units first.
(2) ff_hot: 12.321 at N = 15 (k_s 12, D(15, 48) 3.14, a 3.5-unit step); N = 15 spans 3.26
(ss_hot) to 12.32 (ff_hot), 9.06 units, more than the window: W = 48 is not enough at N = 15.
(3) ff_cold: 12.177 at N = 14 (k_s 11, D(14, 48) 3.33, a 4.5-unit step); N = 14 spans 3.86
(ss_cold) to 12.18 (ff_cold), 8.3 units, which a half-unit k_s (10.5) would centre (KS_TAB with a
fraction bit; not run).

**Verdict.** Against attempt 1 (landing_high missed at ff_cold and ss_cold, tt at 12.000) this
change misses it at four corners: do not merge it for landing_high. The band-DAC steps come first;
then a decision whose offset does not grow as 1/u (the BBPD's, without the logic's 165 to 310 ps).

**Run.** `signoff sim signoff/saatick.toml tuning --corner C` on copies of the tree before commit 1f06505
with the patch and that tree's bench; cap raised to 45 min on the copies only).
