# tdac: unit switches made before they broke and shorted the unit line

**What broke.** Every unit's mirror gate went to the unit line through an NMOS pass gate driven by
the code, and to vss through a pull-down driven by the code's inverter. On a rise the pass gate was
on for an inverter delay before the pull-down went off, and on a fall the pull-down came on before
the pass gate was off. For that time the shared unit line (`ul`) was shorted to vss through two
1-fin devices, and every unit that was on saw it. The proportional units do this on every decision
and, in acquisition, up to eight thermometer units toggle with them.

**Fix.** Each of the 17 switches (15 thermometer units, prop_l, prop_s) has its own interlock:

- The pull-down gate is NOR(code, pass gate), so it rises only after the pass gate has fallen.
- The pass gate is charged from the code line through a PMOS gated by the pull-down gate, so it
  rises only after the pull-down gate has fallen.
- An NMOS driven by the inverted code clears the pass gate to vss on a fall.

The unit size, the unit line and the mirrors are unchanged. The switch logic grows from 4 to 10
devices a unit, which is 102 more BSIM-CMG instances in every deck that holds the tdac.

The first version had no clearing NMOS and relied on the PMOS to pull the pass gate down to the
code. The PMOS stops near its threshold (0.33 V at ss_cold), where the NOR's pull-down on the pass
gate is just on. The NOR's output stayed at 0.15 V, so the clamp never turned on, and units 3 to 6
stayed on for the rest of the run (24 unit states wrong). The inverted code now clears the pass
gate whatever the PMOS does.

We also tried a 7-device switch without the code inverter, in which the pull-down gate itself
clears the pass gate and the NOR has no pull-down on the pass gate. It works, but the unit turns
off 144 ps after its code at ss_cold against 31 ps to turn on, because the NOR's series PMOS starts
from a gate near its threshold. That asymmetry would shorten or lengthen every proportional pulse
with the corner, so we kept the inverter (10 devices, delays within 1.1 ps of each other).

**Test.** `make tdac` runs `benches/tdac.py` at ss_cold on the band search's codes for N = 8 (rng 0,
band 122, count 5). The bias, band DAC, tdac and rcdac drive the ring's bias head. The units toggle as
the acquisition gears do, with bb moving on the falling edge and the thermometer term of 4, 2 and 1
units moving on the rising edge. The codes pass kit HB1xp67 buffers and the proportional units kit AND2x2 gates, as in the top.
The bench prints the unit line's largest excursion from its settled value, the mirror gates' states
late in every half cycle, and the delays from the code to the mirror gate (unit 3 and prop_s). It
also prints the switch overlap, the lower of a switch's two gate voltages at its worst moment. The
overlap is a rough figure, because the pass device conducts only when its gate is a threshold above
the mirror gate (about 0.6 V here).

| tdac | drive | ul excursion, thermometer edges | ul excursion, prop edges | unit state errors | switch overlap | on delay | off delay |
|---|---|---|---|---|---|---|---|
| before (2455d0f) | ideal 10 ps edges | 29.3 mV | 13.7 mV | 0 | - | - | - |
| before (2455d0f) | kit cells | 28.1 mV | 13.2 mV | 0 | 585 mV | 9.6 ps | 12.9 ps |
| first interlock (not committed) | kit cells | 11.8 mV | 7.3 mV | 24 | 315 mV | - | - |
| 7 devices, no inverter (not committed) | kit cells | 16.7 mV | 7.6 mV | 0 | 308 mV | 30.9 ps | 144 ps |
| final (ae5003a) | kit cells | 16.0 mV | 7.3 mV | 0 | 50 mV | 33.4 ps | 32.3 ps |

The unit line sits at 289 mV and ictrl at 89.2 uA in these runs. What is left of the excursion is the
charge of the mirror gates that turn on, which the unit line supplies by design. At ff_hot the final
cell gives 8.1 mV and 3.3 mV with no state errors and 81 mV of overlap.

**Runs.** `signoff sim build/tdac/cfg.toml tdac --corner ss_cold` (the configuration that `make tdac`
writes), on ae5003a and, for the rows marked before, on 2455d0f with the same bench files; the ideal
drive with `--at drive=0`; ff_hot with `--corner ff_hot` on ae5003a.

**Taken back.** The interlocked tdac left the oscillator's current chain without an operating point
at -40 C, so it is not in the tree (`doc/failures/tdac-interlock-cold-op.md`). The switches are the
make-before-break ones of 2455d0f again, with the kit drive of the top, and finding 4-18 stays open.
