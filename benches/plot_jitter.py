#!/usr/bin/env python3
"""Plot the jitter budget (jitter_budget.json from model/jitter_budget.py) as output phase noise by
source, an ESTIMATE.

usage: plot_jitter.py BUDGET.json OUT.png [RUN_NAME]
"""
import json
import math
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_jitter.py BUDGET.json OUT.png [RUN_NAME]")
    d = json.load(open(sys.argv[1]))
    s = d["spectra"]
    f = np.array(s["f"])
    h = np.array([complex(*z) for z in s["H"]])
    f0 = d["f0_ghz"] * 1e9
    w = (2 * np.pi * f0) ** 2 / 2
    src = {"ring": np.abs(1 - h) ** 2 * np.array(s["ring_y"]) / (2 * np.pi * f) ** 2,
           "dacs": np.abs(1 - h) ** 2 * np.array(s["dacs_y"]) / (2 * np.pi * f) ** 2,
           "bbpd_refbuf": np.abs(h) ** 2 * np.array(s["bbpd_refbuf_x"]),
           "divider": np.abs(h) ** 2 * np.array(s["divider_x"])}
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    tot = sum(src.values())
    for k, v in src.items():
        ax.semilogx(f, 10 * np.log10(w * v + 1e-30),
                    label="%s  %.2f ps" % (k, d["sources"][k]["rms_ps"]))
    ax.semilogx(f, 10 * np.log10(w * tot), "k", lw=1.6, label="total  %.2f ps rms" % d["rj_ps"])
    ax.set_xlabel("offset from %.2f GHz (Hz)" % (f0 * 1e-9))
    ax.set_ylabel("output phase noise (dBc/Hz)")
    ax.set_ylim(max(-160, math.floor(10 * np.log10(w * tot.min()) / 10) * 10 - 20), None)
    ax.grid(True, which="both", color="0.9")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("saatick phase noise by source, ESTIMATE (10 kHz to 150 MHz)", fontsize=9)
    foot = d["loop"] if len(sys.argv) == 3 else "%s; %s" % (sys.argv[3], d["loop"])
    fig.text(0.01, 0.01, foot[:150], fontsize=5.5, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
