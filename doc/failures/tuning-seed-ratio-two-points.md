# tuning: a seed's f(ictrl) from two points in the band window misread it by up to 0.066 %

**What broke.** A seed's curve was the nominal curve times the seed's ratio to nominal, measured
at the thresholds of N = 8 and 15 and taken linear in log ictrl between them. A check run of seed
s101 at tt (the seed furthest from nominal: ratio 0.791 at N = 8, 0.860 at N = 15) at the nominal
thresholds of N = 9, 11 and 13 measured ratios 0.80339, 0.82419, 0.84153 against 0.80327,
0.82367, 0.84097 from the two points: -0.015, -0.063, -0.066 %, up to 0.6 thermometer unit of
landing (u = 0.10 to 0.12 % of f). No figure of the bench showed it.

**Cause.** The ratio bends over the window: mismatch in the starving devices weighs more at low
current, so the ratio changes faster at the low end. Two points see a straight line.

**Fix.** Each seed is measured at the thresholds of N = 8, 11 and 15 (and at its range ends),
piecewise linear in log ictrl between them. On the s101 data the error left is 0.009 % at N = 9
and -0.034 % at N = 13 (0.3 unit). The bench prints each seed's bend (`seed_ratio_mid_dev_<seed>_pct`:
the N = 11 point against the straight line through 8 and 15), so a seed that bends more shows it.
To pay for the extra run the seeds average 2 periods after 2 at their thresholds (nominal: 4); on
the nominal netlist's own runs the two averages differ by at most 0.0071 % at tt (`per_seed_err_max_pct`).

**Runs.** `signoff sim signoff/saatick.toml tuning --corner tt` (the first run of the bench on the
tree before commit 4ea9220, s101 decks) and a scratch deck s101x.sp (s101 at the nominal thresholds of N = 9, 11, 13).
