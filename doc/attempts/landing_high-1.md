# landing_high, attempt 1: the RTL search on the transistor ring at five corners

**What was tried.** As doc/attempts/landing_low-2.md (same runs: rtl/bandsearch.sv with k_s = 12,
11, 11, 11, 11, 10, 10, 10, W = 32, through benches/lib/searchrtl.py, the redesigned ring and bias
cells of 4ea9220, nominal netlist and seeds s101..s108).

**Figures.** tt: code_max 12.000 (s107 N = 8, met with no margin). ff_cold: 12.027 (s108 N = 8,
missed). ff_hot: 11.687 (met). ss_cold: not printed (one N unreachable); its highest landing 14.43 (s105 N = 10).
ss_hot: not printed; highest 9.05.

**Why.** The same single k_s table as landing_low-2: raised to K0 = 6 for the slow corners' low
landings (doc/failures/rtl-search-landing-corners.md), it puts N = 8 at the top of the window at tt
and ff_cold, where the band step at N = 8 (about 3 units) adds to the floor k_s - D.

**Run.** `signoff sim signoff/saatick.toml tuning --corner C` on copies of the tree of 4ea9220
(`minutes` raised to 30 on those copies only).
