# loop: the preset from the ring's f(ictrl) and the DACs' operating points missed the landing

**What broke.** The first `loop` runs at tt took the preset count from the ring driven by an ideal
current (P1) and the DACs' operating points (P3): 8.081 at N = 8 and 8.417 at N = 15. The loop
did not lock: at N = 8 the phase error drifted late by about 3.9 ps a cycle in tracking, the
ring's frequency was 0.07 % low (f_out 2.39833 GHz), and 24 equal signs sent it back to
acquisition; N = 15 ended 0.09 % fast. The acquisition slopes put the real landing near 9.2 (N = 8).
(Runs: `python3 benches/loop.py` through a local driver with the sign-off's header and netlist at
tt, N = 8 and 15, on the tree before commit e1dca2f.)

**Cause.** The logic's acquisition scheme needs the preset within about +-0.1 unit
(doc/failures/rtl-acquisition-shift-rule.md). The ring behind the real DACs and the ring behind an
ideal current do not run at the same frequency for the same DC current to that accuracy.

**Fix.** P4 in benches/loop.py: two short runs of the whole IP with constant codes at the counts
around the P3 estimate give the frequency directly, and the preset is the count between them
that gives N x 300 MHz. At tt: 9.091 (N = 8) and 8.796 (N = 15).
