# loop: the 64-cycle run at a 2 ps step ran past the sign-off's 20-minute limit

**What broke.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=15` ended at the
20-minute limit in the 64-cycle run (P6), with three other simulations sharing the machine.

**Cause.** About 450 BSIM-CMG devices at 2.6 Newton iterations a time point and a 2 ps maximum
step: 2.2 ms an iteration, about 115,000 time points for 225 ns (`rusage all` on a 10 ns piece).

**Fix.** Maximum step 4 ps in the 64-cycle run (55 steps a period at 4.5 GHz, above the
architecture's 50 for frequency) and the held start kept to 6 ns; the N = 8 run then took 12 min
in all with a 2 ps P4, and P4 now also runs at 4 ps (doc/failures/loop-preset-timestep.md).
Fewer devices in the divider (116) and the thermometer DAC (114) are the lasting fix.

## Over the 12-minute cap again (review 3-8, R10)

**What broke.** With `minutes = 12`, `signoff sim signoff/saatick.toml loop --corner tt
--at nmul=15` was stopped at the cap (run on the tree before commit 4ea9220): the preset search P1-P4
took 204 s and the 64-cycle run was not done after 496 s.

**Where the time goes.** A 40 ns piece of the 64-cycle deck at tt (`rusage all`): 10,194
time points (3.9 ps each: the max step, not the truncation error, sets them), 35,312 Newton
iterations, 119 s, of which 100.7 s is device evaluation (BSIM-CMG through OSDI, 2.85 ms an
iteration), 8.2 s factoring and 2.6 s solving. About 500 devices are evaluated at every iteration:
tdac 114, divider 116, rcdac 56 (new), banddac 52, oscillator 84, StrongARM 25, bias 20, refbuf 8,
the kit flop and the PHY's buffer. Tolerances barely move the iterations (reltol 3e-3: -4 %).

**Cuts, each with its cost.**
- The preset search (P1-P4, 204 s) is replaced by the band search's codes (review 3-2): 50 s for
  benches/lib/searchcodes.py at the loop's step plus a 17 s latency run (tt, N = 15).
- Only the ten vectors the bench measures are saved: 103 s against 119 s on the 40 ns piece, the
  same points and iterations, so no cost in accuracy.
- Not taken: a 4.4 ps step (50 points a period at 4.5 GHz, the architecture's floor) saves about 9 %
  and moves the ring a further 0.06 % (0.6 unit); 7.6 ps at N = 8 (55 points a period) halves N = 8's
  run but the search's decks fail to start at that step ("stopped at 1.16e-11 s", tt, N = 8).

**Still over.** The wrapper's preset writer puts loop cycle 0 at reference edge 9 (30 ns of held
start, against 7 ns before) and the rcdac adds 56 devices: tt N = 15 took 867 s (search 50 s,
latency 17 s, loop run 787 s for 244 ns) with about seven other simulations on the machine
(the same tree). The cap needs about 550 s alone.
