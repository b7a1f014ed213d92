# random_jitter, attempt 2 (cells of 1f06505)

**Where the noise was.** `.noise` of bias, banddac, tdac, rcdac and ringbias at the landing codes
(range 0, band 89, thermometer 8, N = 8, tt; cells of 011120b), as the ring's fractional
frequency noise y (its measured sensitivities to ictrl_p and ictrl_n), white, at 30 MHz:
bias 1.58e-13 /Hz (diode 6.1e-14, P1 3.2e-14, P3 2.2e-14, R2 1.4e-14, range bank 2.2e-14),
banddac 6.4e-14 (input diode 2.7e-14, always-on bank 2.6e-14), tdac 3.9e-14 (input diode
3.7e-14, always-on mirror 2.0e-15), ringbias 2.9e-15, rcdac 2.0e-15 (bit 7's pass gate alone
1.1e-15). Every branch before the tdac's always-on mirror carries 2.5 to 15 uA; its relative
current noise (about 2q/I) reaches ictrl unchanged, and the loop leaves y above its bandwidth.

**Tried.**
1. A filter on the tdac's gate line (R 20 MOhm, C 0.25 pF, bypassed in the search): 21.3 ps of
   DACs at tt, the resistor's own noise 21.0 ps. A corner far below the loop needs C >= 16 pF at
   R <= 10 kOhm, which the tdac's input diode cannot settle within the search's 3 cycles
   (doc/failures/jitter-dac-line-filter.md). Dropped.
2. The whole chain before that mirror at 64x the current, same voltages (bias's core 256 fins a
   cell with R1, R2 / 256; bias's range banks, the band DAC and the tdac's input diode 64 fins a
   cell), rcdac's line and pass gates 4 fins, ringbias's mirror and NMOS diode 4 fins: DACs 3.9 ps,
   ring 3.6, rj 5.34 ps at tt with the loop transfer of a model run at tt on the tree before commit 4ea9220; 6.00 ps (DACs 4.34,
   ring 4.14) with the transfer of a model run with that ringbias (bandwidth 21.8 MHz: the 4-fin
   NMOS line sped the unit's settling, unit_tau_exp 0.40 to 0.52). Its operating
   point does not solve below about 0 C, and the model bench fails at tt on it
   (doc/failures/dacs-scaled-chain-operating-point.md). Not in the patch.
3. Bias's core at 256 fins a cell (R1 1289 Ohm, R2 730 Ohm: the same voltages at 256x the
   current, iref unchanged) and rcdac's line and pass gates at 4 fins: rj 21.89 ps at tt
   (bandwidth 19.37 MHz against 17.13), 24.50 ps at ss_hot (DACs 23.90, ring 5.25, divider 1.10,
   BBPD and refbuf 0.10; bandwidth 19.20 against 16.98), but at ss_hot the model loop's stop case
   at N = 15 lost lock ("lock lost over the stops at 2991.4 ns", Verilator and Icarus), which the
   cells of 011120b pass (both have the 88 runt invariant failures of that corner). The
   characterisation moved: unit_tau_ps 147.3 to 135.1 at ss_hot (112.2 to 102.4 at tt), prop_s
   -4.4 %. Not bisected; the rcdac change is the one that touches icomp (4x its copy's gate on
   it). Taken out.
4. In the patch: bias's core alone at 256 fins a cell. ictrl at six codes within 0.005 % (tt),
   0.024 % (ss_hot), 0.038 % (ff_hot) of the cells of 011120b (with item 3's rcdac; bias's change
   alone is the same DC); the chain solves at ss_cold and ff_cold. Per device at 30 MHz (tt):
   bias 1.58e-13 to 2.2e-14 /Hz (the core's 1.36e-13 to about 5e-16; the range banks' 2.2e-14
   stay), the rest unchanged.

**Figure.** Not met. Item 4 (the patch): rj_ps = 25.98 ps at ss_hot (N = 8; DACs 25.25, ring 6.06,
divider 0.98, BBPD and refbuf 0.09; bandwidth 18.75 MHz; invariants 88 as on the cells of 011120b;
against 35.25 ps on those cells in the same tree). At tt, in the project's tree with the
model bench's noise-on transfer (`signoff sim signoff/saatick.toml model --corner tt` on the tree before commit 1f06505): rj_ps = 22.16 ps (DACs 21.8 ps, 95.9 %), against 30.78 ps on the cells of
011120b with the same bench (a run on the same tree with those cells); the loop at tt N = 15 on the same
tree: lock 23, power 1.358 mW (was 0.524). Not run at ff_hot. Best figure
of this attempt: item 2, 5.34 ps at tt (an estimate with that stored loop transfer, not the model
bench).

**Runs.** `signoff sim signoff/saatick.toml model --corner C` on copies of the tree before commit 1f06505
(item 3 at tt and ss_hot, item 4 at ss_hot); the same on a copy with the cells of 011120b and the
rest of the tree as it stood after 011120b: 28.19 ps at tt (bandwidth 17.13 MHz), 35.25 ps at ss_hot
(16.98 MHz, 88 invariant failures).
Per-device noise: scratch scripts dn.py, dnk.py (decks dn*.sp). Item 2: a scratch script est_b.py
(model/jitter_budget.py's estimate with a stored transfer).

**Next (attempt 3).** Item 4 costs 1.2 mA (0.83 mW at tt, 0.93 mW at ff_hot, chain at the top
code). The row needs item 2 or more: the band DAC, bias's range banks and the
tdac's input diode at 64x (about 1.5 to 3 mW more at 4.5 GHz, against 30 mW), which first needs
an operating point that solves at -40 C (split banks, or a nodeset ladder in every bench that
solves the chain). Then the ring's own share (4 ps: stages 2.5e-15 /Hz, ringbias 2.9e-15, the
tdac's always-on mirror 2.0e-15) needs more current in the ring and its last mirror: ictrl x2 with
every ring device x2 halves it, but f_min at ff_cold (2.351 GHz against 2.4) then needs a lower
bottom code, and the tuning bench must run at all five corners.
