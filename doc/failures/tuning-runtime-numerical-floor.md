# tuning: no shorter run keeps its figures (the 480 s aim and the cold corners' cap not met)

**What broke.** The bench runs past its 12-minute cap at ss_cold and ff_cold (CI run of 1f06505;
1018 s and 939 s on the tree before that commit), 499 to 652 s at the other corners in CI, against an aim of
480 s alone. On the tree before commit 4458bb6, with the measurement unchanged: tt 941 s wall, 931 s user CPU at load 4.4
to 7 (run r4_tt; 637 s and 705 s for the trial runs r1_tt and r2_tt at load 4.5 to 6);
ss_cold 1226 s wall, 1212 s user (r3_ss_cold: nominal 304 s, seeds 83 to 205 s, s107 spending 153 s
in operating points behind seven failed ladders); the unchanged bench stopped at the 720 s cap in
seed s108 at tt at load 6 to 8. A tt run spends about 45 % in its 780
operating points and 53 % in its 57 ring transients (r1_tt: 291 s and 335 s of 637 s).

**Cause.** The figures hang on search decisions that come within 2e-5 of f from their thresholds,
and every shortcut moves the numbers by that much or more.
- Operating points. Each `.op` runs ngspice's dynamic gmin stepping from a zeroed solution (130 to
  1400 iterations at about 1 ms). No warm start exists: a dc sweep of one thermometer gate in 0.07 V
  steps falls back to gmin stepping at nearly every point (exp/op3.sp), so neither a `.dc` sweep
  over codes nor a longer-lived pipe server saves iterations. The result itself is only about 1.5e-5
  precise in ictrl: that sweep reads 155.6878 to 155.6915 uA, up and down, while the gate rises from
  0 to 0.35 V, and KLU and Sparse are 1.6e-5 apart (exp/opt.py).
- Transients. The 2 ps grid is the step every point takes (no rejected points, 3.2 Newton iterations
  a point). f moves by -0.026 % at 3 ps, -0.06 % at 4 ps and +0.015 % at 1 ps (exp/t_*.sp): 0.15 to
  0.6 units of landing.
- Decisions. A perturbation of 2e-5 flips a band decision whose margin is smaller and moves that
  landing by a whole band step. Range ends at one period after the first (f_min, f_max +0.006 to
  +0.017 %, well inside 0.3 %) moved the positions of the nominal threshold runs and so the curves
  near N = 15 by about 2.4e-5: s106 N = 15 went from band 145 (landing 6.73) to band 146 (3.23),
  code_min from 3.317 to 3.231 (r1_tt). A 20 ps hold instead of 100 ps (3 % of the
  transients) moved the seeds' threshold runs by up to 5e-6 and the whole-chain check by 3e-5; no
  landing at tt moved by more than 0.01 unit (r2_tt), but a rough count (72
  landings a corner, margins spread over a band step of about 0.3 % of f) puts one band flip in
  every four or so corners at that size.

**Tried, not kept.** Range ends at one period (above; 4 % of a run). Hold 20 ps (above; 3 %). reltol
1e-2 on the ring decks: 6 % fewer iterations, f +7e-6. noopiter on the ring decks (their plain
Newton always fails first): 2 % of a run, f 8e-7 apart. `bypass=1`: no effect (OSDI devices). A
coarser step: see above. Bench numbers against this: 3 % of a corner at most, under the machine's
own spread of 10 % from load.

**Fix.** None that keeps the figures; the measurement is unchanged. The search now prints its
closest range or band decision for each sample, each decision within 3e-5 of f from its threshold,
and `search_decisions_near`, so that a landing which the operating points' own spread can move by a
band step is visible in the log (benches/tuning.py, searchcodes.Oracle.steps). At ss_cold three
decisions lie that close: s102 N = 14 (+2.1e-5), s103 N = 15 (-2.6e-5, the search's band then misses
N: one of the corner's three unreachable landings) and s108 N = 10 (+1.0e-5).

**Next.** (a) The cap: the bench's work split over two or three benches, each with
the nominal netlist and a part of the seeds (the nominal is 180 to 240 s, a seed 50 to 90 s); its
rows would then take their worst over the benches, which is the lock's to allow. (b) A coarser
numerical ring, re-baselined once and judged on its own (3 ps: a third fewer transient points,
landings about 0.3 unit higher). (c) More than one thread per bench.

**Runs.** `signoff sim <config> tuning --corner C` on copies with `patience = 2` on the tree before commit 4458bb6 (figures compared
with the CI run of 1f06505 by a scratch script): the unchanged bench at tt,
r1_tt (range ends at one period and 20 ps hold: one band flip), r2_tt (20 ps hold: every figure
within 0.01 unit, interp_err_max_pct -0.0044 against -0.0047), and with the code of 4458bb6 r4_tt (every
figure and landing equal to the CI run's; it flags s106 N = 15 at +9.3e-6, the landing r1_tt moved
by a band step, with s105 and s107 N = 12), r3_ss_cold (f_min_ghz 1.88237, f_max_ghz 5.58882, s103 N
= 15, s106 N = 14 and 15 unreachable; 1226 s) and r5_ff_cold (f_min_ghz 2.15634, f_max_ghz 6.99939,
code_min 4.829, code_max 10.804; s102 N = 10 at -5.7e-6 and s103 N = 9 at +3.4e-6; 1096 s wall, 1087
s user), their landings of nominal to s106 equal to the CI run's partial logs. Single decks were scratch runs.
