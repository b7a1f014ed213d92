# review4: after lock the thermometer follows only a few mV of supply and a few degrees C

**What broke.** With the codes fixed at a mid landing (tt, 4.5 GHz, rng 2, band 93, count 8) the
output frequency moves by 1.16 thermometer units per mV of supply drop (1.13 per mV of rise) and
by 0.91 units per degree C. One unit there is 0.097% of f (ictrl step 0.115% x ring gain
K = dln f/dln ictrl = 0.844). The 15-unit thermometer therefore follows, from count 7.5, about
+-6.5 mV or +-8 C; from count 12 only a 2.6 mV drop (3 units up) or a 3.3 C fall; from count 3
only a 2.7 mV rise or 3.3 C rise. The supply window 0.665..0.735 V needs -43 / +37 units from
0.700 V. Landings anywhere in the allowed 3..12 leave 3 units on one side. Past that the integral
pins at 0 or 15, lockdet drops lock after 16 cycles and (with auto-relock) re-searches with the
clock held low: a slow supply or temperature drift after lock stops the PHY's clock.

**Cause.** The bias sets I_R = (vdd - Vgs)/R, so ictrl rises 0.264% per mV of vdd (x K: +0.225%
of f per mV) and +0.149% per C (x K: +0.125% of f per C). The ring at a fixed ictrl moves the other
way, -0.111% of f per mV and -0.037% per C, and cancels only half of the supply term and a third
of the temperature term. The 15 units span 1.46% of f; the drift of f at fixed codes over the
supply window alone is 7.8%.

**Fix (proposed, not tried).** Make the bias cancel the ring: a supply coefficient of ictrl near
+0.13%/mV (about half of now, e.g. part of I_R from a vdd-independent branch) and a flatter
temperature coefficient; or give the loop a way to move the band glitch-free (it moves only
under retention now); or widen the thermometer (more or larger units) at the cost of the dither
row. Whichever is chosen, a bench should hold the drift (units per mV and per C) against the span.

**Runs.** Scratch decks on the cells before commit e1dca2f, not kept (tt, 25 and 35 C, vtmis 0): DAC operating points
`python3 t1_counts.py` (decks d_700_25.sp, d_693_25.sp, d_707_25.sp, d_665_25.sp, d_735_25.sp,
d_700_35.sp: bias+banddac+tdac into ringbias, counts 0..15); ring transients `python3 t1_ring.py`
(decks e_*.sp: osc + divider N = 15 + BUFx12f + 2 fF, ideal ictrl, 6 ns, trap, 1 ps max step);
figures `python3 t1_analysis.py`. f at fixed codes: 4.50082 GHz (0.700 V), 4.46541 (0.693),
4.53549 (0.707), 4.31607 (0.665), 4.66707 (0.735), 4.54080 (0.700 V, 35 C).
