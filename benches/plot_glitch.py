#!/usr/bin/env python3
"""doc/glitch_tt.png: clk_out around the worst stop and the worst restart of a glitch run folder.

usage: plot_glitch.py RUN_FOLDER out.png

RUN_FOLDER is the glitch bench's folder of one corner (its SEED_nN_a.txt and _b.txt waveforms,
columns as benches/glitch.py saves them). The worst stop is the stop request after which the
narrowest pulse ends before the restart request; the worst restart, the restart request after
which the narrowest pulse ends before the next stop. The lower panels give every pulse's width as
a share of 222.2 ps, with the 45 % line of the row runt_free.
"""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import glitchmeas as gm  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLS = ["vdd", "fb", "clk_out", "stop_req", "clk_retain_b", "ring_rst_b"]


def events(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != len(COLS) + 1:
        sys.exit("%s: %s columns, %d expected" % (path, a.shape, len(COLS) + 1))
    t = a[:, 0]
    w = {k: a[:, i + 1] for i, k in enumerate(COLS)}
    vdd = float(np.max(w["vdd"]))
    plist = gm.pulses(t, w["clk_out"], vdd)
    up, dn = gm.edges(t, w["stop_req"], vdd, True), gm.edges(t, w["stop_req"], vdd, False)
    out = []
    for j, (ts, tr) in enumerate(zip(up, dn)):
        nxt = up[j + 1] if j + 1 < len(up) else float(t[-1])
        for kind, a0, a1 in (("stop", ts, tr), ("restart", tr, nxt)):
            nw = gm.narrowest(plist, a0, a1)
            if nw:
                out.append((nw[0], kind, a0, path))
    return out, (t, w, vdd, plist)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_glitch.py RUN_FOLDER out.png")
    files = sorted(glob.glob(os.path.join(sys.argv[1], "s*_n*_[ab].txt")))
    if not files:
        sys.exit("no glitch waveforms in %s" % sys.argv[1])
    ev, waves = [], {}
    for f in files:
        e, waves[f] = events(f)
        ev += e
    worst = {k: min(x for x in ev if x[1] == k) for k in ("stop", "restart")}
    fig, ax = plt.subplots(2, 2, figsize=(9, 5), dpi=100, sharex="col",
                           gridspec_kw={"height_ratios": [2, 1]})
    for col, kind in enumerate(("stop", "restart")):
        width, _, t0, f = worst[kind]
        t, w, vdd, plist = waves[f]
        a, b = t0 - 0.4e-9, t0 + 2.2e-9
        m = (t >= a) & (t <= b)
        x = (t[m] - t0) * 1e9
        top = ax[0][col]
        top.plot(x, w["fb"][m], color="0.7", lw=0.8, label="fb")
        top.plot(x, w["clk_out"][m], color="C0", lw=1.2, label="clk_out")
        top.plot(x, w["clk_retain_b"][m], color="C3", lw=0.8, ls="--", label="clk_retain (as the retention stage sees it)")
        top.plot(x, w["stop_req"][m], color="C2", lw=0.8, ls=":", label="stop_req")
        top.set_title("worst %s: %s, narrowest pulse %.1f ps (%.1f %%)"
                      % (kind, os.path.basename(f)[:-4], 1e12 * width, 100 * width / gm.T_MIN), fontsize=8)
        top.set_ylabel("V")
        top.grid(alpha=0.3)
        top.legend(fontsize=6, loc="upper right")
        bot = ax[1][col]
        sel = [p for p in plist if a <= p[1] <= b]
        bot.plot([((p[0] + p[1]) / 2 - t0) * 1e9 for p in sel], [100 * p[3] / gm.T_MIN for p in sel],
                 "o", ms=3, color="C0", label="pulse width")
        bot.axhline(45, color="C3", ls="--", lw=1, label="45 % of 222.2 ps (runt_free)")
        bot.set_ylim(0, 100)
        bot.set_xlabel("time from the %s request (ns)" % kind)
        bot.set_ylabel("% of 222.2 ps")
        bot.grid(alpha=0.3)
        bot.legend(fontsize=6, loc="lower right")
    fig.tight_layout()
    fig.savefig(sys.argv[2])
    print("wrote %s" % sys.argv[2])


if __name__ == "__main__":
    main()
