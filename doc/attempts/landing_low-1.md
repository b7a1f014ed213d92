# landing_low, attempt 1 (analog cells): the unit shrinks at the slow corners' top frequencies

**Row.** landing_low (tuning.code_min >= 3), all corners, N = 8..15 over the nominal netlist and
seeds s101..s108.

**What was tried.** The ring of review 3-6 (starving banks of 20 cells at 5 to 6 uA a fin, ictrl x6,
the tdac's diode 36 cells) and the bias of review 3-7 (R1 and Vgs/R2 branches), with the search and
k_s table of the logic (K0 = 6: k_s = 12, 11, 11, 11, 11, 10, 10, 10).

**Figures.** tt: code_min 3.79 (s101 N = 15), code_max 12.000 (s107 N = 8), range 2.118 / 6.285 GHz:
all four rows met (`signoff sim signoff/saatick.toml tuning --corner tt`, copy of the tree before
commit 4ea9220 with `patience = 3`). ff_hot: 5.63 / 11.69, 2.242 / 6.873 GHz: met (same, `--corner ff_hot`).
ss_hot: nominal N = 13..15 land at 2.33, 1.88, 0.32 and six seeds cannot land N = 15
(landings_unreachable = 6), range 1.917 / 5.378 GHz met; ss_cold nominal N = 13..15 at 2.06, 0.70,
2.00 (`--corner ss_hot` and `--corner ss_cold` on copies of the tree of 4ea9220, the same cells and
bench). The landing falls with N at the slow corners because the unit falls there: u at
N = 15 is 0.063 % (ss_cold) and 0.058 % (ss_hot) against 0.079 % (tt) and 0.12 % at N = 8 (ff_hot),
so the search's offset D = delta / (W T_ref u) - s / u grows by 2 to 4 units at ss, N = 13..15. u
falls because the ring's gain K = dln f / dln ictrl drops at high current where port ictrl nears the
tdac's headroom (ss_hot: K 0.71 from 150 to 220 uA, 0.55 from 220 to 300 uA; vctrl 0.25 V at 220 uA).

**Next.** Starving banks of 28 cells (ringbias 56/28) raise K at ss_hot to 0.78 / 0.63 and vctrl to
0.30 V at 220 uA (tt 0.89 / 0.80): scratch block run on the tree before commit 4ea9220, `CELLS=.../v/k28 python3 ringf.py
k28 ss_hot nom 150e-6,220e-6,300e-6`. It also raises f at a given ictrl by up to 8 % at ss_hot, so the
bias needs about 8 % less current to keep range_low at ff_hot (2.24 GHz worst seed now); not installed,
because no tuning run at every corner was made with it.
