# landing_low, attempt 2 (bench and search): the RTL search on the transistor ring at five corners

**What was tried.** The tuning bench with the band search of rtl/bandsearch.sv (W = 32, k_s =
12, 11, 11, 11, 11, 10, 10, 10 for N = 8..15, the logic's delay estimates 219 / 310 / 165 ps at tt /
ss / ff) driven through benches/lib/searchrtl.py, its decisions from the transistor ring (the
redesigned ring and bias cells of 4ea9220) at each corner over the nominal netlist and seeds s101..s108; every
transient from a held start, with the fallbacks of doc/failures/tuning-cold-operating-point.md.

**Figures.**
- tt: code_min 3.790 (s101 N = 15), code_max 12.000 (s107 N = 8); met.
- ss_hot: code_min, code_max not printed: N = 15 unreachable at the searched band in 6 of 9 samples
  (f at count 0 already 4.5009 to 4.5044 GHz); of the 66 landings the lowest is 0.03 (s102 N = 15);
  nominal N = 13, 14, 15 at 2.33, 1.88, 0.32.
- ss_cold: not printed: s106 N = 15 unreachable (f at count 0 4.5016 GHz); of the 71 landings the
  lowest is 0.66 (s101 N = 14), the highest 14.43 (s105 N = 10).
- ff_cold: code_min 5.334, met (code_max 12.027: landing_high-1.md). ff_hot: 5.630, met (code_max 11.687).

**Why.** The landing lies in [k_s - D, k_s - D + band step], D = ((delta + logic delay) / (W T_ref)
- s) / u, and one k_s table holds every corner while D moves by several units between them (at the
slow corners the unit u falls at high N: landing_low-1.md). The bench prints D per N at each corner
(`preset_offset_N*_units`, with the logic's delay from commit 4ea9220 on).

**Run.** `signoff sim signoff/saatick.toml tuning --corner C` on copies of the tree of 4ea9220
(`minutes` raised to 30 on those copies only, to get the figures past the 12-minute cap), command.log
in build/signoff/saatick.sim.tuning/spec/tuning/C.
