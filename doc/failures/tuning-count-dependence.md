# tuning: f at one ictrl depends on the thermometer count at rng 2 (0.69 unit at N = 15)

**What broke.** The whole-chain check at the nominal landing code of N = 15 (rng 2, band 149,
count 7) read f_direct 4.49606 GHz against 4.49850 GHz from the curve, so `interp_err_max_units`
is 0.692 at tt. N = 9 and 12 read 0.000 and 0.05 unit. The same deck on the merged tree with the
revised tdac gives the same two numbers.

**Cause.** The curve takes f as a function of the operating point's ictrl alone. Its point near the
threshold of N = 15 is run at the search's count k_s(15) = 13, while the landing lies at count 7 on
a band two codes higher. At rng 2 these two codes draw the same ictrl but run 0.054 % apart, so
the count (the tdac's units on the output line) moves f by itself. The replica decks of the old
bench ran every point at count 8, close to the landings, which is why they read N = 15 right
(landing 5.17 there against 4.47 from the chain curve at the old k_s).

**Effect.** The band decisions are taken at k_s and keep their accuracy. The landings at rng 2 and
above can read up to about 0.7 unit low (N = 15 at tt lands near 8.1, not 7.43), which moves
code_min and code_max by that much where they come from those N.

**Fix (not made yet).** Take the count dependence from the chain at each range (one run at k_s and
one at the landing's count on the band that keeps ictrl equal) and give the curve the count as a
second input. Until then `interp_err_max_units` shows the size of the error at every corner.

**Runs.** `make tuning` (tt) on df7c2e5, and `TUNING_SAMPLES=nominal signoff sim
signoff/saatick.toml tuning --corner tt` on the merge of df7c2e5 with the revised tdac.
