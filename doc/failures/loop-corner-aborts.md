# loop: the run stops at the cold corners ("Timestep too small")

**What broke.** At ss_cold N = 15 the held pre-roll crawled and the loop run stopped at loop cycle 0;
at ff_cold the band search's own transient stopped, and behind it the latency run; a tt N = 8 run
stopped at the preset writer's go (all at the 4 ps maximum step).

**Causes and fixes, one at a time.**

1. *ss_cold, held pre-roll.* The held divider's stack nodes sit on leakage alone at -40 C
   (doc/failures/ring-cold-held-op.md): the 8 ns latency run at ss_cold took 59,462 iterations with
   500 rejected points (141 s). Fix: `rshunt=1e12` in benches/loop/loop.sp and latency.sp (6,135
   iterations, none rejected, 19 s; latency 220.91 against 220.83 ps; exp/ssc/l0.sp, l1.sp).

2. *tt N = 8, 9.19 ns, "trouble with node xip.sa_p".* go rose at the middle of a reference
   interval, where the reference's falling edge starts; the two corners, printed to 7 and 10
   digits, lay 3e-16 s apart. Fix: go and rst_n rise three quarters into their interval
   (TransLoop.control_times, tested clear of every reference corner by 100 ps).

3. *ss_cold N = 15, cycle 0 (20.037 ns, 37 ps into the reference driver's edge, 103 ps after the
   release), "Timestep too small; cause unrecorded".* It follows the circuit's timing: with every
   time shifted by 7 ps it stops 7 ps later (exp/ssc2); d_cosim delay 20 ps and bridge delays 2 ps do
   not move it (exp/ssl/qa.sp, qb.sp). With ngspice's own sparse solver in place of KLU the same
   deck runs through (qd.sp), and the whole ss_cold N = 15 run reaches its end (847 s); it does not
   lock, because the search's band reaches 4.5 GHz at no thermometer count (the search-offset
   table, not the bench). KLU then stopped tt N = 15 at cycle 0 too, on an interim logic of the tree before commit 1f06505 (20.064 ns,
   "singular matrix: check node xip.xrt.xff.n_6_12" and five more nodes of the kit flop in the
   retiming cell, then "cause unrecorded"). Fix (partial): the loop and latency decks take the
   sparse solver at every corner (transloop.SOLVER). NOT fixed: on that interim logic (preset 2.625
   units instead of 6.875) ss_cold N = 15 stops at the same 20.037 ns with the sparse solver and the
   logic's outputs 20 ps late. At that instant,
   before ref_clk crosses and before the logic moves anything, clk_out (held high by retention)
   is kicked 6 mV above vdd; the cause is not found.

4. *ff_cold, the search's range ends.* The coarse runs at the middle (207 uA) and top (467 uA, about
   6.9 GHz) codes stop at 4 ps with every ladder step ("trouble with node xosc.xring.xb.pd1" or
   "xb.nd1"); the top one stops at 3 ps too; both run at 2 ps. itl4 = 100, xmu 0.49 and 0.45 do not
   help (exp/ffc). Fix: in loop_codes only, a range end that no ladder step runs at the loop's step
   is run at half of it: it only shapes f(ictrl) away from N x 300 MHz; the point at the target and
   the restart run stay at the loop's step. The search then finishes (123 s; rng 1, band 221,
   preset 7.227 units, landing 6.559).

5. *ff_cold, latency run (not fixed).* From power-up, the run stops at the first reference edge
   (0.346 ns, 46 ps into the driver's edge, while ref_clk rises) with KLU or the sparse solver, with
   shunts of 1e10 to 1e12 ohm, and with xmu 0.49; with a 1 or 2 ns supply ramp it passes that edge and
   stops at the next (3.679 ns). Cutting each reference edge into 2, 5 or 10 straight pieces (the same
   waveform, shorter steps) moves the stop about: 10 pieces pass the first edges, 5 do not, 2 pass
   them and stop 86 ps after the ring's release (6.086 ns), as in 4; at tt the 10 pieces made the loop
   stop at cycle 0. At a 3 ps or 2 ps maximum step the first edges pass (0.8 ns pieces). So the
   loop at ff_cold needs a smaller maximum step than the other corners, and the search with it
   (review 3-2): about 1.3 to 2 times the 4 ps run, over the cap. Not fixed; the bench fails there
   with "lat.log says 'Timestep too small'" (the tree of 011120b with the bench's cuts), and on the interim tree (another
   operating-point ladder in searchcodes.py) already at the search's run at N x 300 MHz ("lc_l run 0,
   ladder step 3: stopped at 1.676e-08 s"): the ring at 4.5 GHz is itself on the edge at 4 ps there.

6. *tt N = 15 on the interim logic, cycle 0 (20.064 ns, 12.7 ps after ref_clk's edge, inside the
   10 ps ramps of the codes the logic moves there), "cause unrecorded", with either solver.* The
   same place as doc/failures/loop-cosim-step-collapse.md, whose fix (the logic's outputs 5 ps after
   its inputs instead of 1 ps) no longer holds with the new start (preset 4.875 units). With the
   outputs 20 ps after the inputs the deck runs past cycle 0 (exp/c0/v1.sp). Fix: d_cosim delay
   20 ps in benches/loop/loop.sp, still no slower than the kit's flops (20 to 50 ps from clock to
   output); the codes reach the DACs 15 ps later in a 3.33 ns cycle.

**Runs.** `ngspice -b` on the scratch decks named (not kept) and `signoff sim signoff/saatick.toml loop
--corner ss_cold|ff_cold --at nmul=15`, all on copies of the tree before commit 1f06505.
