# tuning: the range rows came from a replica and a curve extended past its data

**What broke.** Review 4-4. f_min_ghz and f_max_ghz were read from f(ictrl) curves measured on a
ring deck whose ictrl was sunk by a replica of the tdac fed with an ideal current into icomp. A
seed's range ends were run at an icomp corrected by the replica's offset, and where the DAC's own
ictrl at the lowest or highest codes lay outside those runs, the curve was extended by its end
slope (up to 10 %). The loop bench's starting codes came from the same replica.

**Cause.** The replica was a time saving of the first bench. It left the bias, the band DAC and the
DAC's real output between icomp and the ring out of every frequency, and the extension put a
model's slope into the rows.

**Fix.** Every frequency of the bench and of the loop's search comes from the whole chain at a code
(bias, band DAC, tdac, rcdac at 128, ring, divider and loads, `benches/tuning/chaintran.sp`):
- f_min_ghz and f_max_ghz are the transient's frequency at rng 0, band 0, count 0 and at rng 3,
  band 255, count 15, for the nominal netlist and every seed, with no curve in between.
- The search's curve has its points at the operating points' ictrl of the codes it ran (the
  lowest, middle and highest codes, then codes near each N's threshold found by a search on the
  first three points). It fails outside its points instead of extending them.
- The retention shift is taken against the released run at the same code, not against a curve.
- A seed runs the range ends and the nominal netlist's codes near N = 8, 11 and 15. Its curve
  keeps the nominal shape between those points, scaled by the measured ratio.
- The DAC instances now come first in both decks, so that a seed draws the same offsets for the
  operating points and for the transients. This changes which offsets a named seed gets, so the
  seeds are new samples against the runs before this fix.
- `searchcodes.loop_codes` builds the loop's start the same way at the loop's own step.

At tt the nominal netlist reads f_min 1.67455 GHz and f_max 6.59211 GHz on the chain (1.67451 and
6.59220 from the replica). The difference that matters lies inside the range. The retention shift
at N = 15 is -0.1294 % on the chain against -0.1185 % from the replica, so D(15) is 6.378 units
instead of 6.213, and the nominal landing of N = 15 moved from 5.17 to 4.47 on the same band.
The chain at the landing codes of N = 9, 11 and 13 lies within 0.016 unit of the curve.

**Runs.** `signoff sim signoff/saatick.toml tuning --corner tt` on 2455d0f (before) and
`TUNING_SAMPLES=nominal signoff sim signoff/saatick.toml tuning --corner tt` on 5141cc6 (after).
