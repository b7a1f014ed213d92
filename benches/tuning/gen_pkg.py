#!/usr/bin/env python3
"""Writes the band search's tables in rtl/saatick_pkg.sv from the tuning bench's nominal runs.

usage: gen_pkg.py [--runs DIR] [--check]

Without --runs the bench is run at the five corners, one at a time, nominal netlist only
(TUNING_SAMPLES=nominal signoff sim signoff/saatick.toml tuning --corner C --out build/search_tables/C).
--runs DIR reads DIR/C/spec/tuning/C/tuning.json instead. --check writes nothing and fails when the
package's tables differ from the ones the runs give.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PKG = os.path.join(ROOT, "rtl", "saatick_pkg.sv")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NS = range(8, 16)
BEGIN = "    // SEARCH TABLES"
END = "    // END OF SEARCH TABLES"
K0 = 6            # k_s(N) = ceil(K0 + D(N)): the tt landing lies in [K0, K0 + 1) plus a band step
CORR_DZ = 2       # codes either side of X_TT without a correction
CORR_LO, CORR_HI = -1024, 1536
K_MAX = 31        # the K tables' 5 bits
# RNG_STEP candidates: the range step's worth in band codes runs from about 80 at the middle of the
# overlaps to about 110 at their top, because the range scales the whole band current
STEP_LO, STEP_HI = 70, 130


def fail(msg):
    print("gen_pkg: FAIL: %s" % msg, file=sys.stderr)
    sys.exit(1)


def git(*args):
    r = subprocess.run(["git", "-C", ROOT] + list(args), capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else "unknown"


def run_corners(out):
    for c in CORNERS:
        cmd = ["signoff", "sim", "signoff/saatick.toml", "tuning", "--corner", c, "--out", os.path.join(out, c)]
        print("gen_pkg: %s" % " ".join(cmd))
        # signoff fails the rows here (no seeds, no figures): the run is judged by its tuning.json
        subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, TUNING_SAMPLES="nominal"))


def load(runs):
    data = {}
    for c in CORNERS:
        p = os.path.join(runs, c, "spec", "tuning", c, "tuning.json")
        if not os.path.isfile(p):
            fail("no tuning.json at %s" % p)
        with open(p) as f:
            d = json.load(f)
        if d.get("corner") != c or "table" not in d:
            fail("%s is not a tuning run at %s with its search table" % (p, c))
        for n in NS:
            row = d["table"].get(str(n))
            if not row or row.get("offset") is None or row.get("rng") is None:
                fail("%s: N = %d has no measured offset or codes" % (c, n))
            for k in ("offset", "step"):
                if row.get(k) is not None and not math.isfinite(row[k]):
                    fail("%s: N = %d: %s is not finite" % (c, n, k))
        data[c] = d
    return data


def band_at(grid, bands, i):
    """The band whose ictrl is i, linear between the grid's points (None outside them)."""
    for (b0, i0), (b1, i1) in zip(zip(bands, grid), zip(bands[1:], grid[1:])):
        if i0 <= i <= i1:
            return b0 + (b1 - b0) * (i - i0) / (i1 - i0)
    return None


def range_step(tt):
    """Band codes one range step is worth at tt: the band offset between adjacent ranges at equal
    ictrl (count 0) at the middle of each overlap, and the mean of the three."""
    bands, g = tt["band_plot"], tt["band_grid_ictrl"]
    grids = [g[r * len(bands):(r + 1) * len(bands)] for r in range(4)]
    shifts = []
    for r in range(3):
        lo, hi = grids[r + 1][0], grids[r][-1]
        if not lo < hi:
            fail("ranges %d and %d do not overlap at tt" % (r, r + 1))
        i = math.sqrt(lo * hi)
        shifts.append(band_at(grids[r], bands, i) - band_at(grids[r + 1], bands, i))
    return int(round(sum(shifts) / len(shifts))), shifts


def dead(dx):
    return dx - CORR_DZ if dx > CORR_DZ else dx + CORR_DZ if dx < -CORR_DZ else 0


def tables(data):
    """The tables at the RNG_STEP whose corner shares leave the smallest worst residual of D, over the
    band offsets that one range step is worth somewhere in the ranges' overlaps at tt."""
    best = None
    for step in range(STEP_LO, STEP_HI + 1):
        t = tables_at(data, step)
        worst = max(abs(v[2]) for r in t["rows"].values() for v in r["resid"].values())
        if best is None or worst < best[0] - 1e-9:
            best = (worst, t)
    best[1]["worst"] = best[0]
    return best[1]


def tables_at(data, rstep):
    tt = data["tt"]
    out = dict(rng_step=rstep, range_shifts=range_step(tt)[1], rows={})
    for n in NS:
        row = tt["table"][str(n)]
        d_tt = row["offset"]
        ks = min(15, max(0, int(math.ceil(K0 + d_tt))))
        # the codes each corner's search finds, moved by the change of k_s: one unit more current
        # at every band moves the band found down by 1/step codes
        pts = []
        for c in CORNERS:
            r = data[c]["table"][str(n)]
            step = r.get("step") or data["tt"]["table"][str(n)]["step"]
            x = rstep * r["rng"] + r["band"] - (ks - r["k_s"]) / step
            pts.append((c, x, r["offset"]))
        x_tt = int(round(pts[0][1]))
        fit = {}
        for side in (1, -1):
            num = den = 0.0
            for c, x, d in pts[1:]:
                dz = dead(x - x_tt)
                if dz * side > 0:
                    num += (d - d_tt) * dz
                    den += dz * dz
            fit[side] = min(K_MAX, max(0, int(round(256 * num / den)))) if den else 0
        resid = {}
        for c, x, d in pts:
            dz = dead(x - x_tt)
            corr = max(CORR_LO, min(CORR_HI, dz * (fit[1] if dz > 0 else fit[-1])))
            resid[c] = (x, d, d_tt + corr / 256.0 - d)
        out["rows"][n] = dict(d_tt=d_tt, doff=int(round(256 * d_tt)), ks=ks, x_tt=x_tt, k_hi=fit[1], k_lo=fit[-1],
                              resid=resid)
    return out


def hexpack(vals, bits):
    v = 0
    for k, x in enumerate(vals):
        if not 0 <= x < (1 << bits):
            fail("table value %d does not fit %d bits" % (x, bits))
        v |= x << (bits * k)
    return v


def block(t, commit):
    rows = [t["rows"][n] for n in NS]

    def vec(name, bits, key):
        vals = ["%d'd%d" % (bits, r[key]) for r in reversed(rows)]
        head = "    localparam logic [%d:0] %s = {" % (8 * bits - 1, name)
        if bits <= 5:
            return head + ", ".join(vals) + "};"
        return head + ", ".join(vals[:4]) + ",\n" + " " * len(head) + ", ".join(vals[4:]) + "};"
    ks = hexpack([r["ks"] for r in rows], 4)
    lines = [
        BEGIN,
        "    // Generated by benches/tuning/gen_pkg.py (make search-tables) from the tuning bench's nominal",
        "    // runs at the five corners, tree %s. Edit the generator, not these lines." % commit,
        "    // D(N): the fine steps' threshold lies D above the landing, ((delta + LOGIC_DELAY_PS) / (W_FINE",
        "    // T_ref) - s) / u units at tt (1/256 unit, N = 8 at the LSB end). The range and band steps hold",
        "    // k_s(N) = ceil(%d + D), so the tt landing lies in [%d, %d) plus a band step." % (K0, K0, K0 + 1),
        "    localparam logic [31:0] KS_TAB = 32'h%04X_%04X;" % (ks >> 16, ks & 0xFFFF),
        vec("DOFF_TAB", 12, "doff"),
        "    // The corner's share of D is k(N) dz(x - X_TT(N)), x = RNG_STEP rng + band the codes found, dz",
        "    // a dead zone of CORR_DZ codes, K_HI above X_TT and K_LO below (1/256 unit a code), clamped to",
        "    // CORR_LO .. CORR_HI. k is the least-squares fit to D at the other four corners, and RNG_STEP",
        "    // the step that leaves the smallest worst residual (%.2f units)." % t["worst"],
        "    localparam int unsigned RNG_STEP = %d;" % t["rng_step"],
        vec("X_TT_TAB", 10, "x_tt"),
        vec("K_HI_TAB", 5, "k_hi"),
        vec("K_LO_TAB", 5, "k_lo"),
        "    localparam int CORR_DZ = %d;" % CORR_DZ,
        "    localparam int CORR_LO = %d;" % CORR_LO,
        "    localparam int CORR_HI = %d;" % CORR_HI,
        END,
    ]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    runs = a.runs
    if not runs:
        runs = os.path.join(ROOT, "build", "search_tables")
        run_corners(runs)
    data = load(runs)
    t = tables(data)
    print("RNG_STEP %d (worst residual %.2f units; band offsets between ranges at the middle of their overlaps at tt: %s)"
          % (t["rng_step"], t["worst"], " ".join("%.1f" % s for s in t["range_shifts"])))
    print("N   D_tt   k_s  X_TT  K_HI K_LO  residual of D a corner (units; x the codes found)")
    for n in NS:
        r = t["rows"][n]
        print("%2d %6.3f %4d %5d %5d %4d  %s" % (n, r["d_tt"], r["ks"], r["x_tt"], r["k_hi"], r["k_lo"], "  ".join(
            "%s %+.2f (x %.0f)" % (c, v[2], v[0]) for c, v in r["resid"].items() if c != "tt")))
    commits = sorted(set(d.get("commit", "unknown") for d in data.values()) - {"unknown"})
    text = block(t, ", ".join(commits) if commits else git("rev-parse", "--short=7", "HEAD"))
    with open(PKG) as f:
        pkg = f.read()
    m = re.search(re.escape(BEGIN) + r".*?" + re.escape(END) + r"\n", pkg, re.S)
    if not m:
        fail("rtl/saatick_pkg.sv has no block between '%s' and '%s'" % (BEGIN.strip(), END.strip()))
    old = m.group(0)
    strip = lambda s: [ln for ln in s.splitlines() if "tree " not in ln]
    if a.check:
        if strip(old) != strip(text):
            fail("rtl/saatick_pkg.sv's search tables differ from the runs in %s" % runs)
        print("gen_pkg: the package's search tables equal the runs'")
        return
    with open(PKG, "w") as f:
        f.write(pkg[:m.start()] + text + pkg[m.end():])
    print("gen_pkg: wrote the search tables in rtl/saatick_pkg.sv")


if __name__ == "__main__":
    main()
