# random_jitter, attempt 3

**Tried.** The chain before the tdac's always-on mirror at 64x the current, at the same densities
and voltages: bias's range banks as 64-fin cells (pass gates, pull-downs and inverters 8 fins),
the band DAC's mirror (input diode, always-on bank, bit banks) as 64 parallel slices of today's
1-fin cells with its steering switches at 64x the fins and its inverters at 8, the tdac's input
diode at 64 fins a cell; bias's core stays at 256 fins a cell (attempt 2), rcdac and ringbias
unchanged (a patch to the cells of the tree before commit 4458bb6, not committed).
1. The operating point at -40 C. Bisected to the band DAC's PMOS mirror; one instance at 64x the
   fins or the cells fails at ss_cold and ff_cold with NaN at every node, and so does an exactly
   scaled deck (every device, rshunt, gmin and abstol at 8x), while separate 1x instances solve
   (doc/failures/jitter-scaled-chain-newton.md). The 64 slices solve at all five corners:
   ictrl at eight codes, (rng, band, therm) = (0,0,0) (0,89,8) (1,128,8) (2,200,4) (3,255,15)
   (3,0,15) (1,37,0) (2,255,15), `noopiter` as dac_op.sp, against today's cells:
   tt -0.008 to +0.001 %, ss_cold -0.010 to +0.001 %, ff_cold -0.006 to +0.007 %,
   ss_hot -0.033 to -0.003 %, ff_hot -0.012 to +0.024 % (limit 0.1 %).
2. Noise, `.noise` of the chain at the landing codes (0, 91, 8), tt, y = ap v(ictrl_p) + an
   v(ictrl_n): S_y at 30 MHz 1.31e-13 to 9.27e-15 /Hz; the chain before the always-on mirror
   1.28e-13 to 6.4e-15. What is left: ringbias 2.8e-15, the tdac's always-on mirror 2.0e-15
   (it carries ictrl), rcdac 2.0e-15 (bit 7's pass gate 1.15e-15), band DAC 1.0e-15, bias 0.9e-15,
   the tdac's input diode 0.5e-15.
3. Run time. The slices add about 1280 BSIM-CMG instances; each `.op` takes about 25x as long
   (three points with `reset`: 28 s against 1.1 s). The model bench at tt ran past its 12 minutes
   in benches/model/dc.sp (63 of 71 points). Shared middle nodes for the slices: no faster, and
   dac_noise.sp ran past jitter_budget's 400 s. 8 slices of 8x fail to solve at tt and ss_cold,
   32 of 2x at tt (that deck had the steering switches at 32x; not rerun).
4. The ring's current was not touched: with the chain at 64x, the ring's own share (4.5 ps) is
   as large as what is left of the DACs.

**Figure.** Not met. rj_ps = 6.39 ps at tt, N = 8 (DACs 4.50 ps, ring 4.52, divider 0.37, BBPD and
refbuf 0.08), an estimate of model/jitter_budget.py with the fallback loop (architecture.md's, as
the model bench uses while bandwidth is not measured), against 22.28 ps (DACs 21.82, ring 4.52)
for today's cells in the same script and netlist. ss_hot (the hardest in attempt 2): 6.82 ps (DACs
4.60, ring 4.84, divider 1.40, BBPD and refbuf 0.13) against 22.96 ps (DACs 22.40). Not from the model
bench (it cannot run this chain in its time), so not a row figure; the loop bench, cold start,
unit settling and power were not run. Power, from the DC currents at tt: iref 1.29 mA and icomp
up to 1.47 mA at range 3, about 1.9 mW more than attempt 2 (1.358 mW at 4.5 GHz), an estimate.

**Runs.** Scratch scripts on the tree before commit 4458bb6 (not kept): dcchk.py (cells cv1, the same sizes as the tree's: the DC table
above), dn/dn.py (per-device `.noise`, dn/b0.* and dn/a3.*), est.py (jitter_budget.estimate
on signoff's netlist of the model run with the three cells replaced: net_base.spice, net_a3o.spice;
at tt and ss_hot, base and attempt cells). Model bench: `signoff sim signoff/saatick.toml model
--corner tt` on a copy of that tree with the attempt's cells.

**Next (attempt 4).** Even with the chain's part at zero the ring gives 4.5 ps, so the row needs
both: (a) the chain at 64x in a form the benches can run in time (one instance of a size that
solves at every corner, code and seed, or the benches' operating points started from a transient),
and the rcdac's bit-7 pass gate wider (its 4kT R_on on the bank's gate); (b) the ring and its bias
head at more current: ringbias (2.8e-15) and the always-on mirror (2.0e-15) go as 1/ictrl, the
stages as 1/current too (ictrl x2 with every ring device x2 halves them), which moves f_min at
ff_cold and needs the tuning bench at all five corners.
