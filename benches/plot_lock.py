#!/usr/bin/env python3
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py lock.json out.png")
    with open(sys.argv[1]) as f:
        d = json.load(f)
    pe = d["phase_error_ps"]
    c = list(range(len(pe)))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, dpi=100)
    a1.plot(c, pe, "o-", ms=3, lw=1, color="C0", label="ref_clk to div phase error")
    tail = [x for x in pe[-10:] if x is not None]
    m = sum(tail) / len(tail) if tail else 0.0
    a1.axhspan(m - 10, m + 10, color="C2", alpha=0.15, label="final mean +-10 ps")
    lc = d["figures"].get("lock_cycle")
    if lc is not None and lc < d["cycles"]:
        a1.axvline(lc, color="C3", ls="--", lw=1, label="tracking lock, cycle %d" % lc)
    if d.get("shift_cycle") is not None:
        a1.axvline(d["shift_cycle"], color="C1", ls=":", lw=1, label="gear shift, cycle %d" % d["shift_cycle"])
    for key, color, label in (("spur_window", "C4", "spur window"), ("tie_window", "C5", "TIE window")):
        if d.get(key):
            first, last = d[key]
            a1.axvspan(first, last + 1, color=color, alpha=0.08, label="%s, cycles %d..%d" % (label, first, last))
    a1.set_ylabel("phase error (ps)")
    a1.grid(alpha=0.3)
    a1.legend(fontsize=7, loc="upper right")
    a2.step(c, d["therm_count"], where="post", color="C0", label="thermometer count (with dither)")
    a2.plot(c, d["integral"], color="C1", label="integral word (4.8)")
    a2.step(c, [4 * x for x in d["lock"]], where="post", color="C3", lw=0.8, label="lock flag (x4)")
    a2.step(c, [2 * x for x in d["tracking"]], where="post", color="C2", lw=0.8, label="tracking gear (x2)")
    a2.set_xlabel("reference cycle")
    a2.set_ylabel("code (units)")
    a2.grid(alpha=0.3)
    a2.legend(fontsize=7, loc="lower right")
    f = d["figures"]
    tie = "TIE %.2f ps p-p" % f["tie_pp_ps"] if "tie_pp_ps" in f else "TIE not measured"
    spur = "spur %.1f dBc" % f["spur_dbc"] if "spur_dbc" in f else "spur not measured"
    locked = lc is not None and lc < d["cycles"]
    fig.suptitle("saatick loop, corner %s, N = %d: lock %s, %s, %s" % (
        d["corner"], d["nmul"], "cycle %d" % lc if locked else "not reached", tie, spur), fontsize=9)
    fig.text(0.01, 0.005, "made by benches/plot_lock.py from the loop bench's lock.json (make lock)",
             fontsize=6, color="gray")
    fig.tight_layout(rect=(0, 0.02, 1, 0.96))
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
