# tuning: f(ictrl) from an ideal current read 0.05 to 0.11 % high against the whole chain

**What broke.** The interpolation check of the first full-chain bench (S5, whole chain at the
landing code against f interpolated from S2) read +0.113 % at N = 8 (0.92 thermometer units),
+0.059 % at N = 11 and +0.046 % at N = 15, at tt on the nominal netlist, always interpolated above
direct. At this resolution (u = 0.09 to 0.12 % of f) that moved every landing by up to one unit.

**Cause.** S2 drove the ring's bias head with an ideal current source on ictrl. The real tdac hangs
600 always-on cells plus the units (all drains) on ictrl, which changes the ripple that the ring's
switching couples onto ictrl and the two starving biases, and so f at the same DC current. Not the
interpolation and not the time step: at the same DC ictrl (1.55477e-5 A, code 0/54/1) the ideal
source gave 2.39867 GHz, the whole chain 2.39593 GHz (-0.114 %), max step 1 ps instead of 2 ps
moved f by 0.016 %; the DC current during oscillation was within 4e-5 of the DC point.

**Fix.** S2 and S4 sink ictrl through a replica of the tdac cell fed with an ideal icomp (count 8,
or the code's own count and icomp at the range ends) and read ictrl at the DC point before release.
Replica against whole chain at the same current: +0.005 % (count 1), -0.001 % (count 8). After the
fix the bench's check reads |interp_err_max_units| <= 0.12 (see the tuning run below).

**Run.** Scratch decks x_ideal.sp, x_dir.sp, x_rep2.sp on the tree before commit e1dca2f (corner tt,
nominal), against the log of the first `tuning` run on that tree; after the fix
`signoff sim signoff/saatick.toml tuning --corner tt` (interp_err_max_units in its command.log).
