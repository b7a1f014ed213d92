# modelbench: operating points fail at ss_cold

**What broke.** At ss_cold the DC deck `dc.sp` found no operating point at range 3, band 64,
count 0 (gmin and source stepping and the transient op failed), with `.option noopiter`; every
held-ring operating point of `ring.sp` and `chain.sp` failed as well (about a minute each).
(Runs: scratch decks t_a.sp .. t_d.sp and the model bench at ss_cold, on the tree before commit 4ea9220.)

**Cause.** `noopiter` goes straight to gmin stepping; at -40 C that fails for some codes, while a
plain Newton start from zero converges (t_b.sp). The held ring's operating point fails at
ss_cold with or without it (xosc.xring.xb.pd1).

**Fix.** `dc.sp` and `tau.sp` run without `noopiter` (all 71 points solve at ss_cold, ss_hot,
ff_cold; 33 s instead of 14 s at ss_cold). `ring.sp` and `chain.sp` keep the operating point
where it converges; where it does not, benches/model.py reruns the deck from zero with the ring
held 16 ns (`thold`) and checks that ictrl has settled to 5e-5 before the release; after one such
failure every later run of that corner starts held. A run that ngspice ends with "timestep too
small" exactly at its stop time is accepted (its waveform is complete) and said in the output.
**Open:** with the held starts the ss_cold characterisation took 9.5 minutes alone (the bench
run alone on the tree before commit 4ea9220), over the bench's time; ss_cold was not run through signoff.
