# modelbench: the ring's runs were sized for the old ring

**What broke.** After the ring's redesign (ictrl 74 to 378 uA at tt, was 12 to 64 uA) the
characterisation failed at tt ("ring_0: no edge of b within 294 ps after an edge of a") and at
ff_hot ("edges not ascending"): each ring run's length came from a fixed f(ictrl) guess of the
old ring, so the slowest runs held 4 periods. (Runs: `signoff sim signoff/saatick.toml model`
at tt, ss_hot, ff_hot on the tree before commit 4ea9220.)

**Cause.** A hand figure of the circuit in the bench, where the bench must measure it.

**Fix.** The two ends of the DACs' range run first, long enough for 1.2 GHz; the points between,
the retention runs and the whole-chain runs take their lengths from those two measured ends.
