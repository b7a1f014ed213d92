# tdac: the break-before-make interlock had no operating point at -40 C

**What broke.** With the interlocked unit switches (commit ae5003a), the model bench's
characterisation stopped at ss_cold: its first operating point of the current chain (bias, band DAC,
tdac, rcdac, ringbias at rng 1, band 128, count 8) failed dynamic gmin, true gmin and source stepping,
and the transient op ended with "Timestep too small; trouble with node xbias.nd". The bench then ran
into its 18-minute cap, so `make params` could not write ss_cold's file. The tuning bench at ff_cold
lost its nominal netlist the same way ("ictrl not settled under the hold"), and the loop bench's band
search at both cold corners stopped before the loop.

**What we found.** On the same deck (one `op`, ss_cold, rng 1, band 128):

| tdac | count 0 | count 8 | count 15, props on |
|---|---|---|---|
| make-before-break switches (2455d0f) | solves | solves, 1.4 s | solves |
| interlock (ae5003a) | solves | fails | fails |
| interlock with the NOR's series PMOS swapped | | | fails |

The interlock fails only with units on, where each NOR's series node has both PMOS off and each pass
gate is held at vdd through a PMOS from the code line. The trouble node is the bias cell's 256-fin
diode, whose large instance already needed care at -40 C (kit notes), so the 102 new devices move
the Newton path of the whole chain rather than failing on their own.

**What we did.** The tdac is back to the make-before-break switches, now driven by the top's kit
buffers and AND2 gates. Finding 4-18 stays open in `signoff/pending` with the unit-line figures of
`make tdac` (28.1 mV at ss_cold with the kit drive). The interlock must be shown to solve at every
corner on the chain decks before it comes back, for example with the bias core split into slices
as the noise redesign plans.

**Runs.** `MODEL_CHARACTERISE_ONLY=1 signoff sim signoff/saatick.toml model --corner ss_cold` and
`signoff sim signoff/saatick.toml tuning --corner ff_cold` on the merged tree with the interlock;
the one-point deck is `benches/model/dc.sp` with its control cut to one `op`, run by ngspice in that
run's folder.
