#!/usr/bin/env python3
"""por: the power-on hold's release and re-arm levels (DC) and its hold on supply ramps."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402

RAMPS = [("0.2ns", 0.2e-9), ("2ns", 2e-9), ("1us", 1e-6)]
V_LOW = 0.3          # from this supply on the hold line must follow the supply
MARGIN = 0.05        # release at least this far below the supply


def released(v, pg):
    """Where the pull-up is off: its gate above half the supply."""
    return pg > 0.5 * v


def main():
    sys.stdout.reconfigure(line_buffering=True)
    B = benchenv.Bench("por")
    vdd = B.vdd
    B.spiceinit()
    B.deck("por/por.sp", "por", dict(TITLE=B.corner, HEADER=B.header, NETLIST=B.netlist))
    B.ngspice("por")
    try:
        up = np.loadtxt(os.path.join(B.run, "up.txt"))
        down = np.loadtxt(os.path.join(B.run, "down.txt"))
        fast = np.loadtxt(os.path.join(B.run, "fast.txt"))
        slow = np.loadtxt(os.path.join(B.run, "slow.txt"))
    except (OSError, ValueError) as e:
        B.fail("output: %s" % e)
    if up.shape[1] != 4 or down.shape[1] != 3 or fast.shape[1] != 7 or slow.shape[1] != 4:
        B.fail("output columns: %d, %d, %d, %d" % (up.shape[1], down.shape[1], fast.shape[1], slow.shape[1]))
    bad = []

    # DC: release on the way up, re-arm on the way down
    v, pg = up[:, 1], up[:, 2]
    off = released(v, pg)
    if not off[-1]:
        B.fail("DC: the hold is not released at %.2f V" % v[-1])
    first = int(np.argmax(off & (v > 0.1)))
    if not np.all(off[first:]):
        B.fail("DC: the hold comes back on the way up after its release at %.3f V" % v[first])
    rel = float(v[first])
    i_vdd = -float(np.interp(vdd, v, up[:, 3]))
    vd, pgd = down[:, 1], down[:, 2]
    on = ~released(vd, pgd) & (vd > 0.1)
    rearm = float(vd[np.argmax(on)]) if on.any() else 0.0
    print("release_v = %.3f" % rel)
    print("rearm_v = %.3f" % rearm)
    print("current_ua = %.3f" % (i_vdd * 1e6))
    if rel > vdd - MARGIN:
        bad.append("DC release at %.3f V, within %.0f mV of the supply" % (rel, MARGIN * 1e3))

    # RAMPS: the hold line from V_LOW to the release, and the release
    for j, (name, tr) in enumerate(RAMPS):
        a = fast if j < 2 else slow
        col = 3 * j if j < 2 else 0
        t, s, g, h = a[:, 0], a[:, 1 + col], a[:, 2 + col], a[:, 3 + col]
        off = released(s, g) & (s > 0.1)
        if not off[-1]:
            bad.append("%s ramp: the hold is not released at the end of the run" % name)
            continue
        k = int(np.argmax(off))
        if not np.all(off[k:]):
            bad.append("%s ramp: the hold comes back after its release" % name)
        held = (s >= V_LOW) & (t < t[k])
        lag = float(np.max((s - h)[held] / s[held])) * 100 if held.any() else 0.0
        print("ramp_%s_release_v = %.3f" % (name, s[k]))
        print("ramp_%s_release_after_ramp_ns = %.3f" % (name, max(0.0, t[k] - tr) * 1e9))
        print("ramp_%s_hold_lag_pct = %.2f" % (name, lag))
    if bad:
        for b in bad:
            print("# %s" % b)
        B.fail("; ".join(bad))


if __name__ == "__main__":
    main()
