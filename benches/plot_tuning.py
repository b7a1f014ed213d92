#!/usr/bin/env python3
"""Plot the tuning bench's sweep (tuning.json, written by benches/tuning.py in its run folder).

usage: plot_tuning.py SWEEP.json OUT.png

Left: f against band code for each range at thermometer count 0 (nominal netlist), with the targets
N x 300 MHz. Right: f against thermometer count at each N's landing (rng, band), the landing codes
(nominal: dots; the 8 mismatch seeds: their span, nominal included) and the allowed window 3..12; the
legend gives each N's landing rng/band and its search preset k_s; a sample with no landing (unreachable
or not measured) is an x at the left edge. A footer names the run.
Needs matplotlib (the make target installs it with pip when it is missing); tuning.py does not.
"""
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py SWEEP.json OUT.png")
    d = json.load(open(sys.argv[1]))
    fig, (a, b) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for rg in range(4):
        a.plot(d["band_plot"], [f / 1e9 for f in d["band_sweep"][str(rg)]], marker=".", label="rng %d" % rg)
    for n in range(8, 16):
        a.axhline(n * 0.3, color="0.85", lw=0.6, zorder=0)
    a.set_xlabel("band code (therm 0)")
    a.set_ylabel("f (GHz)")
    a.set_title("range and band, corner %s" % d["corner"], fontsize=9)
    a.legend(fontsize=7)
    b.axvspan(3, 12, color="0.93", zorder=0)
    for n in range(8, 16):
        L = d["landing"][str(n)]
        ft = [f / 1e9 for f in L["f_therm"]]
        line, = b.plot(range(16), [f / (n * 0.3) - 1 for f in ft], lw=0.9,
                       label="N=%d (%d/%d, k_s %s)" % (n, L["rng"], L["band"], d.get("ks", {}).get(str(n), "?")))
        codes = [d["seeds"][s][str(n)] for s in d["seeds"] if d["seeds"][s][str(n)] is not None]
        if L["code"] is not None:
            b.plot([L["code"]], [0], "o", color=line.get_color(), ms=4)
        if codes:
            b.plot([min(codes), max(codes)], [0.0005 * (n - 11.5)] * 2, color=line.get_color(), lw=2.5, alpha=0.6)
        bad = [s for s in d["seeds"] if d["seeds"][s][str(n)] is None]
        if bad:  # a sample with no landing (unreachable or not measured): an x at the axis's left end
            b.plot([-1.5], [0.0005 * (n - 11.5)], "x", color=line.get_color(), ms=5)
    b.axhline(0, color="k", lw=0.5)
    b.set_xlim(-2, 17)
    b.set_xlabel("thermometer count (landing: dot nominal, bar seeds)")
    b.set_ylabel("f / (N x 300 MHz) - 1")
    b.set_title("landing after band search (window 3..12)", fontsize=9)
    b.legend(fontsize=6, ncol=2)
    fig.text(0.005, 0.005, "benches/tuning.py, corner %s, nominal + %d seeds: signoff sim signoff/saatick.toml "
             "tuning --corner %s" % (d["corner"], len(d["seeds"]) - 1, d["corner"]), fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
