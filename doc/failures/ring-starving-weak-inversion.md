# ring: starving devices near weak inversion, so 10 mV offsets moved f by -20 / +17 % (review 3-6)

**What broke.** With the first-cut ring (starving devices slvt, one 6-fin device each, about 3 uA a
fin at 4.5 GHz; bias head one 12-fin diode) the ring's frequency at a fixed ictrl ran 0.80x (s101) to
1.16x (s104) of the nominal netlist at tt; s104 could not reach 2.4 GHz and missed range_low and
landing_low (doc/failures/tuning-seed-ring-mismatch-range.md). Ring + DACs drew 0.1 mW of the 2 mW
budget.

**Cause.** Each starving device and each bias-head device was a single instance, so it drew one full
10 mV offset whatever its fin count; at 3 uA a fin (Vgs about 0.29 V, gm/I about 15 /V) 10 mV is
15 % of a stage's current, and the head's diode and mirrors move all stages at once.

**Fix.** Starving devices as banks of 20 one-fin cells (sigma 10 mV / sqrt(20)), 5 to 6 uA a fin at
4.5 GHz (gm/I about 9 /V); the bias head as banks of 40 (diode) and 20 cells; switching pair and the
cgate's devices 8x the first cut (32-fin pair), so 4.5 GHz now needs about 217 uA of ictrl at tt
(6x); the tdac's input diode 214 -> 36 cells gives the DACs the same 6x. The retention stage is the
same cell. Seed ratios of f at the N = 8, 11, 15 thresholds (tuning, tt): 0.969 to 1.023 over s101..s108
(first cut 0.79 to 1.17). Ring + DACs + divider + outbuf at 4.5 GHz, tt: 0.55 mW.

**Runs.** Scratch block scripts on the tree before commit 4ea9220 (not kept): `python3 ringf.py old tt 101|104 18.5e-6,37.6e-6` (first cut: 0.80x, 1.16x);
`CELLS=.../v/s8k20 python3 ringf.py s8k20 tt 101..104 100e-6,200e-6` (0.973 to 1.026);
`signoff sim signoff/saatick.toml tuning --corner tt` on a copy of the tree before commit 4ea9220 (seed ratio lines).
