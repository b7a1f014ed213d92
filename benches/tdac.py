#!/usr/bin/env python3
"""tdac: the unit line's excursion while the units toggle as the loop's acquisition does."""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402
import loopmeas  # noqa: E402

T_REF = 1 / 300e6
T_RAMP = 0.2e-9            # supply ramp: the run starts from zero (uic), as the loop bench does
T0 = 6e-9                  # first thermometer edge, the chain settled
T_Q = 30e-12               # the logic's flops: code edges this long after the clock edge
T_BB = 40e-12              # the retiming flop: bb this long after ref_clk's falling edge
EDGE = 10e-12              # every ideal edge, as the loop bench's bridges give them
TMAX = 1e-12

# bb as the retiming flop gives it, and the acquisition term of each cycle (gears 0 to 2)
BB = [1, 0, 1, 0, 0, 1, 1, 0, 1, 0]
TERM = [4, 4, 2, 2, 2, 2, 1, 1, 1, 1]

# the band search's codes at ss_cold, N = 8 (loop bench: rng 0, band 122, landing 4.89)
RNG, BAND, COUNT = 0, 122, 5


def param(B, name, default):
    v = os.environ.get("SIGNOFF_" + name.upper())
    if v is None:
        return default
    try:
        return int(float(v))
    except ValueError:
        B.fail("%s=%r is not a number" % (name, v))


def pwl(node, times, levels, vdd):
    """A source on node from a list of (time, level) steps with EDGE ramps."""
    pts = ["0 0", "%.6e %s" % (T_RAMP, vdd if levels[0] else 0)]
    last = levels[0]
    for t, lv in zip(times, levels):
        if lv != last:
            pts += ["%.6e %s" % (t, vdd if last else 0), "%.6e %s" % (t + EDGE, vdd if lv else 0)]
            last = lv
    return "V_%s %s 0 pwl(%s)" % (node, node, " ".join(pts))


def schedule(count):
    """Per unit and per proportional unit: the times and levels of the logic's outputs."""
    th_t, th_c = [0.0], [count + TERM[0]]
    for k in range(1, len(BB)):
        th_t.append(T0 + k * T_REF + T_Q)
        th_c.append(max(0, min(15, count + (TERM[k] if BB[k - 1] else -TERM[k]))))
    bb_t = [0.0] + [T0 + k * T_REF + T_REF / 2 + T_BB for k in range(len(BB))]
    bb_v = [0] + BB
    return th_t, th_c, bb_t, bb_v


def main():
    sys.stdout.reconfigure(line_buffering=True)
    B = benchenv.Bench("tdac")
    rng, band, count = param(B, "rng", RNG), param(B, "band", BAND), param(B, "count", COUNT)
    kit_drive = param(B, "drive", 1)
    vdd = B.vdd
    B.spiceinit()
    kit = os.path.join(B.run, "kit.sp")
    r = subprocess.run([sys.executable, os.path.join(B.root, "benches/lib/kitcells.py"), kit,
                        "HB1xp67_ASAP7_75t_R", "AND2x2_ASAP7_75t_R"], capture_output=True, text=True)
    if r.returncode != 0:
        B.fail("kit cells: %s" % r.stderr.strip())

    # STATIC CODES
    tie = lambda name, b: "V%s %s %s 0" % (name, name, "vdd" if b else "0")
    st = [tie("rng%d" % b, rng >> b & 1) for b in (1, 0)]
    st += [tie("band%d" % b, band >> b & 1) for b in range(7, -1, -1)]
    st += [tie("rc%d" % b, 128 >> b & 1) for b in range(7, -1, -1)]

    # TOGGLING CODES
    th_t, th_c, bb_t, bb_v = schedule(count)
    dr = []
    for u in range(15):
        node = "lt%d" % u if kit_drive else "therm%d" % u
        dr.append(pwl(node, th_t, [int(c > u) for c in th_c], vdd))
        if kit_drive:
            dr.append("Xbt%d 0 vdd lt%d therm%d HB1xp67_ASAP7_75t_R" % (u, u, u))
    if kit_drive:
        dr.append(pwl("bb", bb_t, bb_v, vdd))
        dr.append("Xas 0 vdd vdd bb prop_s AND2x2_ASAP7_75t_R")
        dr.append("Xal 0 vdd vdd bb prop_l AND2x2_ASAP7_75t_R")
    else:
        dr.append(pwl("prop_s", bb_t, bb_v, vdd))
        dr.append(pwl("prop_l", bb_t, bb_v, vdd))
    dr += ["Cw_%s %s 0 {cwire*cscale}" % (n, n) for n in ["therm%d" % u for u in range(15)] + ["prop_s", "prop_l"]]

    tstop = T0 + len(BB) * T_REF
    with open(B.netlist) as f:
        interlock = re.search(r"^N\S+ \S+ \S+ therm0 vdd pmos", f.read(), re.M) is not None
    gates = ["t%dg" % u for u in range(15)] + ["plg", "psg"]
    switch = [("t%dn" % u, "t%df" % u) if interlock else ("therm%d" % u, "t%db" % u) for u in range(15)]
    switch += [("psn", "psf") if interlock else ("prop_s", "psb")]
    node = lambda n: "v(%s)" % n if n.startswith(("therm", "prop")) else "v(xtdac.%s)" % n
    probes = ["v(xtdac.ul)", "i(Vim)"] + [node(g) for g in gates] + [node(n) for pair in switch for n in pair]
    probes += ["v(therm3)", "v(prop_s)"]
    B.deck("tdac/unitline.sp", "unitline", dict(
        HEADER=B.header, NETLIST=B.netlist, KIT=kit, STATIC="\n".join(st), DRIVE="\n".join(dr), SAVE=" ".join(probes),
        TSTOP="%.6e" % tstop, T_RAMP="%.3g" % T_RAMP, TMAX="%.3g" % TMAX, OUT="ul.txt"))
    B.ngspice("unitline")

    # EXCURSION
    try:
        a = loopmeas.read_wrdata(os.path.join(B.run, "ul.txt"), len(probes) + 1, tstop)
    except loopmeas.MeasError as e:
        B.fail(str(e))
    t, ul, ic = a[:, 0], a[:, 1], a[:, 2]
    pre = (t > T0 - 0.5e-9) & (t < T0)
    base = float(np.mean(ul[pre]))
    worst_th = worst_pr = area = 0.0
    for k in range(1, len(BB)):
        t_th = T0 + k * T_REF + T_Q
        t_pr = t_th - T_REF / 2 + T_BB - T_Q
        for t_a, kind in ((t_pr, "prop"), (t_th, "therm")):
            w = (t >= t_a - 20e-12) & (t < t_a + T_REF / 2 - 40e-12)
            dev = ul[w] - base
            peak = float(np.max(np.abs(dev)))
            area = max(area, float(np.sum(0.5 * (np.abs(dev[1:]) + np.abs(dev[:-1])) * np.diff(t[w]))))
            if kind == "prop":
                worst_pr = max(worst_pr, peak)
            else:
                worst_th = max(worst_th, peak)
    print("# drive: %s" % ("kit cells (HB1xp67, AND2x2)" if kit_drive else "ideal 10 ps edges"))
    print("# codes: rng %d, band %d, count %d" % (rng, band, count))
    print("ul_base_mv = %.2f" % (base * 1e3))
    settle = (t > T0 - 1.5e-9) & (t < T0 - 1e-9)
    print("ul_drift_last_ns_mv = %.3f" % ((base - float(np.mean(ul[settle]))) * 1e3))
    print("ul_excursion_mv = %.3f" % (max(worst_th, worst_pr) * 1e3))
    print("ul_excursion_prop_mv = %.3f" % (worst_pr * 1e3))
    print("ul_excursion_therm_mv = %.3f" % (worst_th * 1e3))
    print("ul_area_mv_ps = %.2f" % (area * 1e15))
    print("ictrl_ua = %.3f" % (float(np.mean(ic[pre])) * 1e6))

    # SWITCH STATES AND OVERLAP
    # every mirror gate near the unit line when on and near vss when off, late in each half cycle
    g = a[:, 3:3 + len(gates)]
    errors = 0
    for k in range(len(BB)):
        i = np.searchsorted(t, T0 + k * T_REF + T_REF / 2 - 0.1e-9)
        bb_now = BB[k - 1] if k > 0 else 0
        want = [th_c[k] > u for u in range(15)] + [bool(bb_now)] * 2
        for j, w in enumerate(want):
            if (w and abs(g[i, j] - ul[i]) > 0.05) or (not w and g[i, j] > 0.05):
                errors += 1
    print("unit_state_errors = %d" % errors)
    # the lower of a switch's two gate voltages at its worst moment, from the first toggle on
    sw = a[t > T0 - 0.1e-9, 3 + len(gates):3 + len(gates) + 2 * len(switch)]
    overlap = max(float(np.max(np.minimum(sw[:, 2 * j], sw[:, 2 * j + 1]))) for j in range(len(switch)))
    print("switch_overlap_mv = %.1f" % (overlap * 1e3))

    # SWITCH DELAYS
    # code at half the supply to the mirror gate at half the unit line, unit 3 and prop_s
    on_d, off_d = [], []
    for code, gate in ((a[:, -2], g[:, 3]), (a[:, -1], g[:, 16])):
        for rising, out in ((True, on_d), (False, off_d)):
            for tc in loopmeas.crossings(t, code, vdd / 2, rising):
                tg = loopmeas.crossings(t, gate, base / 2, rising)
                tg = tg[tg > tc]
                if tc > T0 - 0.1e-9 and len(tg):
                    out.append(tg[0] - tc)
    if not on_d or not off_d:
        B.fail("no switch edges to time")
    print("switch_on_delay_ps = %.1f" % (max(on_d) * 1e12))
    print("switch_off_delay_ps = %.1f" % (max(off_d) * 1e12))


if __name__ == "__main__":
    main()
