# loop: the 64-cycle run at a 2 ps step ran past the sign-off's 20-minute limit

**What broke.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=15` ended at the
20-minute limit in the 64-cycle run (P6), with three other simulations sharing the machine.

**Cause.** About 450 BSIM-CMG devices at 2.6 Newton iterations a time point and a 2 ps maximum
step: 2.2 ms an iteration, about 115,000 time points for 225 ns (`rusage all` on a 10 ns piece).

**Fix.** Maximum step 4 ps in the 64-cycle run (55 steps a period at 4.5 GHz, above the
architecture's 50 for frequency) and the held start kept to 6 ns; the N = 8 run then took 12 min
in all with a 2 ps P4, and P4 now also runs at 4 ps (doc/failures/loop-preset-timestep.md).
Fewer devices in the divider (116) and the thermometer DAC (114) are the lasting fix.
