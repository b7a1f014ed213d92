# jitter: the 64x DAC chain solves at -40 C only as 64 slices, which are 25x slower

**What broke.** Attempt 3 of random_jitter (doc/attempts/random_jitter-3.md) put the DAC chain before
the tdac's always-on mirror at 64x the current. With the band DAC's devices at 64x the fins (or the
cells, `m`) in one instance, every `.op` at ss_cold and ff_cold ended with NaN at every node, sources
included, from the first iterations (as doc/failures/dacs-scaled-chain-operating-point.md found).
With the band DAC as 64 slices of today's 1-fin mirror, the chain solved at all five corners, but
each operating point took about 25x as long, and the model bench at tt ran past its 12 minutes in
its DC deck (benches/model/dc.sp, 63 of 71 points after 12 minutes; no figure).

**Cause.** Two things.
(1) The cold failure sits in the band DAC's PMOS mirror: bias and tdac scaled alone solve, the band
DAC scaled alone fails. A deck of the band DAC alone at 8x with an ideal 20 uA iref and icomp held
at 0.3 V fails at ss_cold; the 1x cell at 2.5 uA solves. The same deck with every device at 8x `m`
and rshunt, gmin and abstol scaled with it fails too, while 8 separate instances of the 1x cell
(own or shared middle nodes) solve: the scaled instance is not the same Newton problem as its
parallel copies. No option helped (rshunt 1e6 to 1e12, gmin 1e-16 to 1e-9, pivrel, pivtol, klu,
itl1, plain Newton or `noopiter`). It depends on size without order: bank 7 alone at 2, 3, 4, 8,
32x solves, at 16 and 63x fails; the whole chain fails from 4x; 8 slices of 8x fail at tt (2 of 3 points) and ss_cold, 32
slices of 2x at tt (that deck had the steering switches at 32x; not rerun). The 1x chain solves under every option tried at ss_cold.
(2) The 64 slices add about 1280 BSIM-CMG instances to the chain's 260. Iterations stay about the
same as the 1x chain (330 against 311 for three points at tt), but each costs about 25x: 7.3 s of
analysis for three points (4.3 s of it matrix reordering) against 0.29 s. With the slices' middle
nodes shared (no new nodes) the `.op` is no faster and the `.noise` of dac_noise.sp ran past
jitter_budget's 400 s.

**Fix.** Open. The model bench cannot run the sliced chain within its time, so the cells stay at
attempt 2's (bias's core only at 256 fins). Three ways are left for attempt 4: a size between 1x
and 64x that one instance solves at every corner and seed (it has to be shown at every code, seed
and deck, because the failures do not follow the size), fewer and larger slices with the benches'
operating points solved from a start-up transient (changes to the decks, not the cells), or less
noise a device instead of more current (a lower gm/I at the same DC, which changes the chain's
voltages and so the 0.1 % DC check).

**Runs.** Scratch scripts on the tree before commit 4458bb6 (not kept): dcchk.py with chain.tpl (the chain's `.op` at 8 codes and five
corners), bis.py, bis2.py, parts.py, kfull.py (bisection), t/m1.sp to m7.sp (band DAC alone,
ideal iref), optsweep.py and optsweep2.py (options), nt.py (time and iterations, dc.sp's style with
`reset`); model bench (`signoff sim signoff/saatick.toml model --corner tt`) on a copy of that tree
with the attempt's cells: "had not finished after 12 minutes".
