# tuning: the search preset k_s = 7 landed N = 8 at 1.45, two units below its own prediction

**What broke.** With k_s(N) = ceil(3.25 + 170 ps / (W T_ref 0.095 %)) = 7 for every N, the nominal
netlist at tt landed N8 0/54/1.45, N9 1.99, N10 2.41, N11 2.70 (code_min 1.45 < 3), where the rule
promised about 3.6 and up.

**Cause.** The search leaves f(band, k_s) *under retention* just below W N / (W T_ref - delta), and
the landing is taken with retention released, so the landing's floor is k_s - D with
D = (delta / (W T_ref) - s) / u, s = f under retention / f released - 1. The rule left s out and
took one delta and one u for all N. At N = 8: delta 231 ps (not 170), u 0.123 % (not 0.095): 3.51
units; s = -0.24 % (the held retention stage no longer switches on the shared starving biases):
1.96 more units; D = 5.48 against the 3.36 assumed. At N = 15 s is +0.03 % and D = 3.40.

**Fix.** The preset is a per-N table the logic carries, k_s(N) = ceil(4.5 + D(N)) with delta, s and
u measured by this bench at tt on the nominal netlist (PRESET_TT in benches/tuning.py): k_s = 10, 10,
10, 9, 9, 9, 8, 8 for N = 8..15. The landing then lies in [k_s - D, k_s - D + band step], floors 4.47
to 5.41, band steps <= 3.3 units nominal (seeds' landings reach about floor + 5). The bench prints D from each
run's own delta, s and u (preset_offset_N*) next to the table's.

**Run.** The first `tuning` run at tt on the tree before commit e1dca2f (before); `signoff sim signoff/saatick.toml tuning
--corner tt` (after; figures in its command.log).
