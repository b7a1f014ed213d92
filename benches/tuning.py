#!/usr/bin/env python3
"""tuning: saatick's tuning-range and band-search bench (rows range_low, range_high, landing_low,
landing_high; design review R1, R2, R3).

Run by `signoff` once per corner from the project's root (command bench, cell = "tdac"). It reads
SIGNOFF_HEADER (models, temperature, .param vdd rscale cscale cwire cwire_osc), SIGNOFF_NETLIST (the
leaf cells), SIGNOFF_DIR (its only working folder), SIGNOFF_VDD and SIGNOFF_CORNER, and includes the
parents cells/ring.sp and cells/divider.sp from the repository.

What is simulated (ngspice, single-threaded, one process at a time, at the corner), for the nominal
netlist (vtmis = 0) and 8 named mismatch seeds s101..s108 (vtmis = 0.01, .option seed = 101..108,
written before the header's own seed, which ngspice would otherwise keep):
  S1 .op of bias + banddac + tdac into the ring's bias head (ringbias, first instance, so a seed
     draws the same offsets for it as in the ring): ictrl (and icomp) at the lowest and highest codes,
     at the fixed code, and at each code the search visits. One ngspice run per search step, every
     code by `alter` of its bit sources and one `.op` (gmin stepping at once, 0.15 to 0.3 s); a failed
     .op is redone as a 24 ns settling transient from zero, accepted only when settled, and counted
     (dc_ops_fallback).
  S2 Transients of the ring with its real loads (transistor divider, retention stage released,
     outbuf, PHY buffer), ictrl sunk by a replica of tdac at count 8 fed with an ideal icomp (the
     DAC's output load on ictrl: an ideal current source there read f 0.05 to 0.11 % high against
     the whole chain), ictrl read at the DC point before release; f from 4 periods after the first 2
     (range ends: 2 after the first). Runs end 1.5 periods (1 where a measured curve predicts f)
     after the last period needed; a run too short is redone, sized by its own periods.
     Nominal: the two range ends, one point between the highest threshold and the top, one at each
     N's search threshold. Seeds: the seed's top end first (its ratio to nominal sizes the other
     runs), then its bottom end and the thresholds of N = 8 and 15.
  S3 .op of the DACs at the thermometer counts of each N's landing (rng, band): nominal all 16
     counts and (rng, band + 1, k_s) (the band step); seeds the four counts around the landing that
     the search's last point predicts.
  Nominal netlist only:
  S4 N = 8, 11, 15: ring and divider released from reset together (ring_rst = div_rst, one 5 ps
     edge), under retention as in the search, ictrl from the replica as in S2: delta = t(W-th div
     rise after the restart edge) - W N T_vco, with t taken at the 1st counted edge and T_vco in the
     same run; and f under retention against S2's released f at the same current (f_retain_shift).
  S5 N = 8, 11, 15: the whole chain (DACs at the landing code, ring, loads) against the interpolated f.
What is computed from those measurements (python, no simulation):
  f(code) = f(ictrl(code)), monotone cubic interpolation of S2 in log f against log ictrl (seeds:
  the seed's 4 points, and between them the nominal points times the seed's ratio to nominal, linear
  in log ictrl between the seed's 4 points);
  delta(N) and the retention shift, linear in T_vco through N = 8 and 15 (residual printed at 11);
  the search rule of architecture.md 'bandsearch' (below) on f under retention and delta(N); the
  landing code (thermometer count with its fraction at which the chosen rng and band give
  N x 300 MHz with retention released, linear between counts, extended past 0 and 15); the worst
  over the 9 samples (f_min_ghz: highest f at the lowest codes, f_max_ghz: lowest at the highest).

Band search rule (the logic's, design review R1): 10 steps, rng1, rng0, then band7..band0, each bit
set tentatively and cleared when `reached`; during the two range steps band = 128 (mid-scale); the
thermometer is held at the preset count k_s(N), prop_s = prop_l = 0, retention holding. Each step
releases ring_rst and div_rst on one reference edge; the divider's first rise after release is its
restart edge (edge 0); `reached` is raised at the W = 16th div rise after it (the 17th from release),
and the decision is whether it was there at reference edge 16: reached <=> delta(N) + W N / f < W T_ref.
Preset rule (the table PRESET_TT below, measured at tt on the nominal netlist and printed):
  k_s(N) = ceil(K0 + D(N)), D(N) = (delta(N) / (W T_ref) - s(N)) / u(N), K0 = 4.5: the landing lies in
  [k_s - D, k_s - D + band step] (the search leaves f under retention, which is f released times
  1 + s, just below W N / (W T_ref - delta)). Printed per N: preset_offset (D from this run's own
  delta, s and u), landing_floor (k_s - D) and band_step (units).

Prints `name = number` lines (f_min_ghz, f_max_ghz, code_min, code_max are judged; the rest informs)
and writes tuning_sweep.json in SIGNOFF_DIR for benches/plot_tuning.py. Exits non-zero with the
reason when any simulation fails or any measurement is missing.
"""
import json
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402

F_REF = 300e6
T_REF = 1.0 / F_REF
W = 16                       # div edges counted by the search window
NS = list(range(8, 16))      # N = 8 + p[2:0]
SEEDS = [("nominal", None)] + [("s%d" % n, n) for n in range(101, 109)]
K0 = 4.5                     # lowest landing the preset aims at: landing in [K0, K0 + 1) + the band step
                             # (<= 3.3 units nominal, <= 5 with the seeds at tt): about [4.5, 10.5]
FIXED = (1, 128, 8)          # code at which the spread of f over corners is printed
T_REL = 20e-12               # reset release (start of the 5 ps edge)
T_EDGE = 5e-12
T0 = T_REL + T_EDGE / 2      # release instant, 50 % of the edge
RELEASE = "pwl(0 {vdd} %g {vdd} %g 0)" % (T_REL, T_REL + T_EDGE)  # ring_rst = div_rst
TSTEP, TMAX = 1e-12, 2e-12   # trap, max step 2 ps (>= 100 steps a cycle at 5 GHz)
SETTLE, PER = 2, 4           # periods skipped after release (the 1st is 0.6 % short, the 2nd 0.05 %; from the
                             # 3rd on within 0.1 ps); periods averaged (the divider's load pattern: < 0.03 %)
MARGIN = 1.5                 # periods a run goes on past the last one needed (with the expected f)
MARGIN_FIT = 1.0             # the same where the expected f comes from a measured curve (S2 at the
                             # thresholds, S4, S5); a run still too short is redone (said in the output)
T_HOLD = 24e-9               # DAC settling time of the uic fallbacks (settled to < 5e-5 by 18 ns at tt)
PER_END = 2                  # periods averaged at the range ends (f_min, f_max: far from their limits),
                             # after the 1st
DC_OPTS = "noopiter rshunt=1e12"  # DC decks: each .op by gmin stepping at once (Newton from the previous
                             # code does not converge at a bank switch), 1 TOhm shunts (3e-8 of ictrl)
N_DELTA = (8, 11, 15)        # N of the restart-latency runs (S4) and the direct checks (S5)
K_REP = 8                    # thermometer count of the tdac replica in S2/S4 (ictrl's real output load)
T_START = time.time()


# The preset rule the logic carries (one constant table for all corners): per N the restart latency
# delta (ps), the retention shift s (f under retention / f released - 1, %) and the thermometer unit u
# (% of f), measured by this bench at tt on the nominal netlist (PRESET_RUN). The search leaves
# f(band, k_s) under retention just below W N / (W T_ref - delta), so the landing lies in
# [k_s - D, k_s - D + band step] with D = (delta / (W T_ref) - s) / u thermometer units.
PRESET_RUN = "tt nominal netlist, benches/tuning.py of this revision (S2 with the tdac replica)"
PRESET_TT = {8: (230.9, -0.242, 0.1232), 9: (220.6, -0.177, 0.1188), 10: (212.3, -0.125, 0.1149),
             11: (205.6, -0.082, 0.1113), 12: (199.9, -0.047, 0.1078), 13: (195.2, -0.017, 0.1047),
             14: (191.1, 0.009, 0.1006), 15: (187.6, 0.031, 0.0944)}


def preset_offset(n):
    d, s, u = PRESET_TT[n]
    return (d * 1e-12 / (W * T_REF) - s / 100) / (u / 100)


def k_s(n):
    return math.ceil(K0 + preset_offset(n))


def delta_nom(n):
    """delta's nominal value (places the S2 points at the search thresholds and the S4 runs)."""
    return PRESET_TT[n][0] * 1e-12


B = benchenv.Bench("tuning")
fail, env = B.fail, B.env
ROOT, HEADER, NETLIST, RUN, CORNER, VDD = B.root, B.header, B.netlist, B.run, B.corner, B.vdd
KIT = os.path.join(RUN, "kit.sp")
for f in (HEADER, NETLIST, os.path.join(ROOT, "cells/ring.sp"), os.path.join(ROOT, "cells/osc.sp"),
          os.path.join(ROOT, "cells/divider.sp")):
    if not os.path.isfile(f):
        fail("missing file %s" % f)


# ---------------------------------------------------------------- decks
def ring_first(rst):
    """The oscillator (cells/osc.sp: the ring with its bias head first, then the retention path and
    outbuf), first in every deck: a seed then gives the ring's devices the same offsets in every
    deck (ngspice draws agauss in instance order)."""
    return """Vvdd vdd 0 {vdd}
Vrst rst 0 %s
Vdis clk_dis 0 0
Xosc vdd 0 ictrl rst clk_dis clk_retain fb clk_out osc
""" % rst


def bias_head_first():
    """For the DC decks: the ring's bias head alone, first. It is the first instance of cells/ring.sp
    (checked in main), so a seed draws the same offsets for it here as for the ring's own; the ring's
    stages carry no DC current of ictrl and are left out (the held ring's .op does not converge reliably)."""
    return """Vvdd vdd 0 {vdd}
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
"""


def ring_loads(retain):
    """The oscillator's loads: the transistor divider and the PHY's first buffer (kit
    BUFx12f_ASAP7_75t_R and 2 fF); the retention stage and outbuf are inside osc."""
    return """Vret clk_retain 0 %s
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
Xphy 0 vdd clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}
""" % retain


def dac_chain():
    """bias + banddac + tdac sinking ictrl through a 0 V meter (Vim); icomp through a second one (Vic).
    One source a code bit (rng1..0, band7..0, therm14..0), set by code_alters()."""
    s = ["Xbias vdd 0 rng1 rng0 iref bias",
         "Xband vdd 0 iref " + " ".join("band%d" % b for b in range(7, -1, -1)) + " icomp_b banddac",
         "Vic icomp_b icomp 0",
         "Xtdac vdd 0 icomp " + " ".join("therm%d" % b for b in range(14, -1, -1)) +
         " prop_s prop_l ictrl_d tdac",
         "Vim ictrl ictrl_d 0",
         "Vprs prop_s 0 0", "Vprl prop_l 0 0"]
    s += ["Vrng%d rng%d 0 0" % (b, b) for b in range(2)]
    s += ["Vband%d band%d 0 0" % (b, b) for b in range(8)]
    s += ["Vtherm%d therm%d 0 0" % (j, j) for j in range(15)]
    return "\n".join(s) + "\n"


def code_levels(code):
    r, b, k = code
    lv = {"vrng%d" % j: VDD * (r >> j & 1) for j in range(2)}
    lv.update({"vband%d" % j: VDD * (b >> j & 1) for j in range(8)})
    lv.update({"vtherm%d" % j: VDD * (j < k) for j in range(15)})  # count k turns on units 0..k-1
    return lv


def code_alters(code, prev=None):
    """alter lines that move the code sources from code prev (None: all at 0 V) to code."""
    old = code_levels(prev) if prev is not None else {}
    return ["alter %s = %g" % (n, v) for n, v in sorted(code_levels(code).items()) if old.get(n, 0.0) != v]


def tdac_replica(icomp):
    """S2/S4: an ideal icomp into a tdac at count K_REP sinks ictrl, so that ictrl carries the DAC's real
    output load (600+ cells of drain on the node that filters the bias head's ripple; an ideal current
    source there gave f 0.05 to 0.11 % too high against the whole chain). ictrl is read at the DC point."""
    return "\n".join(["Iic vdd icomp dc %.6e" % icomp,
                      "Xtdac vdd 0 icomp " + " ".join("therm%d" % b for b in range(14, -1, -1)) +
                      " prop_s prop_l ictrl_d tdac",
                      "Vim ictrl ictrl_d 0", "Vprs prop_s 0 0", "Vprl prop_l 0 0"] +
                     ["Vtherm%d therm%d 0 %s" % (j, j, "{vdd}" if j < K_REP else "0") for j in range(15)]) + "\n"


def deck(title, seed, body, control, opts=""):
    s = ["* tuning: %s (corner %s, %s)" % (title, CORNER, "nominal" if seed is None else "seed %d" % seed)]
    if seed is not None:
        s.append(".option seed=%d" % seed)  # before the header: ngspice keeps the first seed option
    s += [".include %s" % HEADER,
          ".param vtmis=%s" % ("0" if seed is None else "0.01"),
          ".option method=trap noopiter %s" % opts,
          ".include %s" % NETLIST,
          ".include %s" % KIT,
          ".include %s" % os.path.join(ROOT, "cells/ring.sp"),
          ".include %s" % os.path.join(ROOT, "cells/osc.sp"),
          ".include %s" % os.path.join(ROOT, "cells/divider.sp"),
          body,
          ".control", "set noaskquit", "set wr_singlescale", control, "quit", ".endc", ".end", ""]
    return "\n".join(s)


def run_spice(name, text):
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(RUN, name + ".log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        fail("ngspice exited %d on %s.sp (see %s.log)" % (r.returncode, name, name))


def read_rows(path, ncol):
    if not os.path.isfile(path):
        fail("simulation wrote no %s" % os.path.basename(path))
    rows = []
    with open(path) as f:
        for line in f:
            p = line.split()
            if len(p) < ncol:
                continue
            try:
                rows.append([float(x) for x in p[:ncol]])
            except ValueError:
                continue
    return rows


def dc_values(path, n, soft=False):
    rows = read_rows(path, 2) if os.path.isfile(path) or not soft else []
    if len(rows) != n and soft:
        return None
    if len(rows) != n:
        fail("%s holds %d of %d DC points (sweep did not finish)" % (os.path.basename(path), len(rows), n))
    v = [r[1] for r in rows]
    if min(v) <= 0:
        fail("%s: ictrl not positive (%g A)" % (os.path.basename(path), min(v)))
    return v


def rises(t, v, after):
    th, out = VDD / 2, []
    for i in range(1, len(t)):
        if t[i] > after and v[i - 1] < th <= v[i]:
            out.append(t[i - 1] + (th - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def tran_data(path, tstop):
    rows = read_rows(path, 3)
    if not rows or rows[-1][0] < tstop * (1 - 1e-6):
        fail("transient %s stopped at %.4g s before its stop time %.4g s"
             % (os.path.basename(path), rows[-1][0] if rows else 0.0, tstop))
    return [r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]


def period(t, fb, path, per=PER):
    r = rises(t, fb, T0)
    sk = settle(per)
    if len(r) < sk + per + 1:
        return None
    return (r[sk + per] - r[sk]) / per


def settle(per):
    """periods skipped: SETTLE, and 1 at the range ends (PER_END; the 2nd period's 0.05 % is nothing there)."""
    return 1 if per == PER_END else SETTLE


# ---------------------------------------------------------------- interpolation (log-log PCHIP)
class Curve:
    def __init__(self, pts):
        kept = []
        for p in sorted(pts):  # a point within 0.2 % of current of the one before adds nothing: drop it
            if not kept or math.log(p[0] / kept[-1][0]) > 2e-3:
                kept.append(p)
        pts = kept
        self.x = [math.log(p[0]) for p in pts]
        self.y = [math.log(p[1]) for p in pts]
        for i in range(1, len(self.x)):
            if self.x[i] - self.x[i - 1] < 1e-9 or self.y[i] <= self.y[i - 1]:
                fail("f(ictrl) is not monotone at %.4g A (%.5g Hz)" % (pts[i][0], pts[i][1]))
        n = len(self.x)
        h = [self.x[i + 1] - self.x[i] for i in range(n - 1)]
        d = [(self.y[i + 1] - self.y[i]) / h[i] for i in range(n - 1)]
        m = [0.0] * n
        m[0], m[-1] = d[0], d[-1]
        for i in range(1, n - 1):
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            m[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i])
        self.h, self.m = h, m

    def f(self, i):
        x = math.log(i)
        if x < self.x[0] - 0.05 or x > self.x[-1] + 0.05:
            fail("ictrl %.4g A lies outside the measured f(ictrl) range" % i)
        k = 0
        while k < len(self.x) - 2 and x > self.x[k + 1]:
            k += 1
        if x < self.x[0] or x > self.x[-1]:  # within 5 %: extend with the end slope
            j = 0 if x < self.x[0] else len(self.x) - 1
            return math.exp(self.y[j] + self.m[j] * (x - self.x[j]))  # (seeds' ends: the replica's offsets)
        hk, s = self.h[k], (x - self.x[k]) / self.h[k]
        h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
        return math.exp(h00 * self.y[k] + h10 * hk * self.m[k] + h01 * self.y[k + 1] + h11 * hk * self.m[k + 1])

    def inv(self, f):
        lo, hi = math.exp(self.x[0]), math.exp(self.x[-1])
        for _ in range(60):  # bisection, bounded by count
            mid = math.sqrt(lo * hi)
            if self.f(mid) < f:
                lo = mid
            else:
                hi = mid
        return math.sqrt(lo * hi)


# ---------------------------------------------------------------- stages
def s1_ops(codes):
    """ictrl and icomp (A) at each (rng, band, therm count), one .op each in one run: the code sources
    move by alter from the previous code (codes in ascending order, so neighbours are close)."""
    ctl, prev = ["set numdgt=12"], None
    for j in sorted(range(len(codes)), key=lambda j: codes[j]):
        ctl += code_alters(codes[j], prev) + ["op", "let ic = vim#branch", "let icp = vic#branch",
                                              'echo "ICTRL %d $&ic $&icp"' % j, "destroy all"]
        prev = codes[j]
    return ctl


def parse_ictrl(log):
    """ICTRL lines of a log; an index whose .op reported a failure before it is left out."""
    got, bad = {}, False
    with open(log) as f:
        for line in f:
            if "could not be simulated" in line or "DC solution failed" in line or "Error" in line:
                bad = True
            p = line.split()
            if len(p) >= 3 and p[0] == "ICTRL":
                try:
                    vals = [float(x) for x in p[2:]]
                    if not bad:
                        got[int(p[1])] = vals
                except ValueError:
                    pass
                bad = False
    return got


N_OPS, N_FALLBACK = [0], [0]


def ops(tag, seed, name, codes, with_icomp=False):
    """ictrl (A, sunk by tdac) at each code (and icomp with with_icomp); a failed .op is redone as a
    settling transient from zero and accepted only when settled (said in the output)."""
    body = bias_head_first() + dac_chain()
    run_spice("%s_%s" % (tag, name), deck("DC operating points of the DAC chain", seed, body,
                                          "\n".join(s1_ops(codes)), DC_OPTS))
    N_OPS[0] += len(codes)
    got = {j: v for j, v in parse_ictrl(os.path.join(RUN, "%s_%s.log" % (tag, name))).items()
           if len(v) == 2 and v[0] > 0 and v[1] > 0}
    miss = [j for j in range(len(codes)) if j not in got]
    if miss:
        # fallback for an .op that does not converge: settle the same circuit in a transient from zero
        # (uic, 24 ns) and take ictrl at its end, after checking that it moved < 5e-5 since 18 ns
        ctl = ["set numdgt=12"]
        for j in miss:
            ctl += code_alters(codes[j]) + [
                "tran 20p 24n 0 50p uic", "meas tran ia%d find vim#branch at=23.9n" % j,
                "meas tran ib%d find vim#branch at=18n" % j, "meas tran ic%d find vic#branch at=23.9n" % j,
                'echo "ICTRL %d $&ia%d $&ib%d $&ic%d"' % (j, j, j, j), "destroy all"]
            ctl += ["alter %s = 0" % n for n, v in code_levels(codes[j]).items() if v != 0]
        run_spice("%s_%s_uic" % (tag, name), deck("settling transients of the DAC chain", seed, body, "\n".join(ctl), DC_OPTS))
        g2 = parse_ictrl(os.path.join(RUN, "%s_%s_uic.log" % (tag, name)))
        for j in miss:
            if j in g2 and len(g2[j]) == 3 and g2[j][0] > 0 and abs(g2[j][0] / g2[j][1] - 1) < 5e-5:
                got[j] = [g2[j][0], g2[j][2]]
                N_FALLBACK[0] += 1
                print("# %s_%s: .op failed at rng %d band %d therm %d; settled transient used" % ((tag, name) + tuple(codes[j])))
            else:
                fail("%s_%s: no operating point at rng %d band %d therm %d (.op failed and the settling transient did not settle)"
                     % ((tag, name) + tuple(codes[j])))
    return [got[j] if with_icomp else got[j][0] for j in range(len(codes))]


def s2_freq(tag, seed, currents, label, ratio, retry=True, fit=False):
    """f at each current (ring running, retention released), the current sunk by the tdac replica
    (icomp = target / ratio, ratio = ictrl/icomp at count K_REP from S1, or the count and icomp of a code
    from S1: the range ends) and read at the DC point before the release. currents: (ictrl target,
    f expected[, periods[, (count, icomp)]]); the expected f sizes the run; a run too short for its
    periods is redone once, sized by its own periods. Returns (ictrl read, f)."""
    ctl, stops, items, prev = ["set numdgt=12"], [], [], K_REP
    for j, c in enumerate(currents):
        i, fest, per, code = tuple(c) + ((PER, None), (None,), ())[len(c) - 2]
        items.append((i, fest, per, code))
        tstop = float("%.5g" % (T0 + (settle(per) + per + (MARGIN_FIT if fit else MARGIN)) / fest))
        stops.append(tstop)
        k, ic = code if code is not None else (K_REP, i / ratio)
        ctl += ["alter vtherm%d = %g" % (m, VDD * (m < k)) for m in range(15) if (m < k) != (m < prev)]
        prev = k
        ctl += ["alter iic dc = %.6e" % ic, "tran %g %.5g 0 %g" % (TSTEP, tstop, TMAX),
                "meas tran ix find vim#branch at=%g" % (T_REL / 2), 'echo "ICTRL %d $&ix"' % j,
                "wrdata %s_%s%d.txt v(fb) v(div)" % (tag, label, j), "destroy all"]
    body = ring_first(RELEASE) + ring_loads("0") + tdac_replica(currents[0][0] / ratio)
    run_spice("%s_s2%s" % (tag, label), deck("f(ictrl) transients", seed, body, "\n".join(ctl)))
    cur = parse_ictrl(os.path.join(RUN, "%s_s2%s.log" % (tag, label)))
    out, short = {}, []
    for j, (i, fest, per, _) in enumerate(items):
        path = os.path.join(RUN, "%s_%s%d.txt" % (tag, label, j))
        t, fb, _ = tran_data(path, stops[j])
        if j not in cur or not cur[j][0] > 0:
            fail("%s_s2%s: no DC ictrl before release in run %d" % (tag, label, j))
        p = period(t, fb, path, per)
        if p is None:
            if not retry:
                fail("%s: fewer than %d ring periods at ictrl = %.4g A (expected about %.3g GHz)"
                     % (os.path.basename(path), settle(per) + per, i, fest / 1e9))
            r = rises(t, fb, T0)[1:]  # the run was too short: its own periods size the rerun
            short.append((j, 0.97 * (len(r) - 1) / (r[-1] - r[0]) if len(r) >= 3 else fest / 2.5))
        else:
            out[j] = (cur[j][0], 1.0 / p)
    if short:
        print("# %s_s2%s: %d run(s) too short for their periods; rerun" % (tag, label, len(short)))
        again = s2_freq(tag, seed, [(items[j][0], fr, items[j][2], items[j][3]) for j, fr in short], label + "r", ratio, False, False)
        out.update(zip([j for j, _ in short], again))
    return [out[j] for j in range(len(items))]


def s3_therm(tag, seed, lands, ks, extra, u_est, fc, memo):
    """ictrl at the thermometer counts of each N's landing (lands: {n: (rng, band)}), one .op each.
    u_est None (nominal): all 16 counts (the plot and u), with (rng, band + 1, k_s) (the band step at
    the landing) and the codes of extra. Else (seeds): the four counts around the landing L0 that
    the search's own point at (rng, band, k_s) (memo; the search visited it unless band = 0) predicts
    with u_est[n] (the nominal unit; a seed's differs by a few %), then, where these still miss the
    target, every count (said in the output). fc(ictrl) -> f released.
    Returns ({count: ictrl} per N, {n: ictrl at band + 1}, ictrl at extra)."""
    th = {n: {} for n in NS}
    for n in NS:
        if (lands[n][0], lands[n][1], ks[n]) in memo:
            th[n][ks[n]] = memo[(lands[n][0], lands[n][1], ks[n])]
    first = [(n, (lands[n][0], lands[n][1], k)) for n in NS for k in range(16) if u_est is None or
             (k == ks[n] and k not in th[n])]
    up = [(n, (lands[n][0], lands[n][1] + 1, ks[n])) for n in NS if lands[n][1] < 255 and u_est is None]
    step, ex = {}, []
    if first or up or extra:
        vals = ops(tag, seed, "s3", [c for _, c in first + up] + list(extra))
        for (n, c), v in zip(first, vals):
            th[n][c[2]] = v
        step = {n: v for (n, _), v in zip(up, vals[len(first):])}
        ex = vals[len(first) + len(up):]
    for rnd in range(2):  # 2nd run: the predicted bracket; 3rd: every count left where it still misses
        need = []
        for n in NS:
            if landing(th[n], n * F_REF, fc) is not None:
                continue
            if rnd == 0:
                k0 = int(math.floor(ks[n] - (fc(th[n][ks[n]]) / (n * F_REF) - 1) / u_est[n]))
                need += [(n, k) for k in range(k0 - 1, k0 + 3) if 0 <= k <= 15 and k not in th[n]]
            else:
                print("# %s_s3: the predicted counts miss the landing of N = %d; all 16 counts taken" % (tag, n))
                need += [(n, k) for k in range(16) if k not in th[n]]
        if not need:
            break
        vals = ops(tag, seed, "s3%s" % "tu"[rnd], [(lands[n][0], lands[n][1], k) for n, k in need])
        for (n, k), v in zip(need, vals):
            th[n][k] = v
    return th, step, ex


def s4_delta(runs, ratio):
    """runs: list of (n, ictrl target, fest, ne), the current sunk by the tdac replica (as S2). The divider's first rising edge after release is its restart
    edge (cells/divider.sp: on the first ring edge); the search counts edges after it, so the W-th
    counted edge is the (W+1)-th rise. Returns per run (delta from the ne-th counted edge, T_vco,
    delta from the 1st counted edge, restart-edge latency, ictrl read at the DC point)."""
    ctl, stops = ["set numdgt=12"], []
    for j, (n, i, fest, ne) in enumerate(runs):
        p = n - 8
        tstop = T0 + (ne * n + SETTLE + MARGIN_FIT) / fest
        tstop = float("%.5g" % tstop)
        stops.append(tstop)
        ctl += ["alter vp2 dc = %g" % (VDD * (p >> 2 & 1)), "alter vp1 dc = %g" % (VDD * (p >> 1 & 1)),
                "alter vp0 dc = %g" % (VDD * (p & 1)), "alter iic dc = %.6e" % (i / ratio),
                "tran %g %.5g 0 %g" % (TSTEP, tstop, TMAX), "meas tran ix find vim#branch at=%g" % (T_REL / 2),
                'echo "ICTRL %d $&ix"' % j, "wrdata nom_d%d.txt v(fb) v(div)" % j, "destroy all"]
    body = ring_first(RELEASE) + ring_loads("{vdd}") + tdac_replica(runs[0][1] / ratio)
    run_spice("nom_s4", deck("restart latency delta(N)", None, body, "\n".join(ctl)))
    cur = parse_ictrl(os.path.join(RUN, "nom_s4.log"))
    out = []
    for j, (n, i, fest, ne) in enumerate(runs):
        path = os.path.join(RUN, "nom_d%d.txt" % j)
        t, fb, dv = tran_data(path, stops[j])
        rd, rf = rises(t, dv, T0), rises(t, fb, T0)
        if len(rd) < ne + 1:
            fail("%s: %d div edges after release, %d needed (N = %d)" % (os.path.basename(path), len(rd), ne + 1, n))
        steady = [x for x in rf if x <= rd[ne]][SETTLE:]
        if len(steady) < 3:
            fail("%s: too few ring periods to measure T_vco" % os.path.basename(path))
        tv = (steady[-1] - steady[0]) / (len(steady) - 1)
        if rd[0] - T0 > 0.5 * n * tv:
            fail("%s: the divider's first edge comes %.0f ps after release, not at the restart: the edge "
                 "count of the search no longer matches the divider" % (os.path.basename(path), (rd[0] - T0) * 1e12))
        if j not in cur or not cur[j][0] > 0:
            fail("nom_s4: no DC ictrl before release in run %d" % j)
        out.append((rd[ne] - T0 - ne * n * tv, tv, rd[1] - T0 - n * tv, rd[0] - T0, cur[j][0]))
    return out


def s5_direct(codes):
    """f of the whole chain at each code. When the chain's initial .op fails, that code is rerun from
    zero (uic) with the ring held for T_HOLD while the DACs settle (the settling-transient fallback)."""
    def run(name, todo, t_rel, uic):
        ctl, stops, prev = [], {}, None
        for j in todo:
            r, b, k, fest = codes[j]
            tstop = float("%.5g" % (t_rel + T_EDGE / 2 + (SETTLE + PER + MARGIN_FIT) / fest))
            stops[j] = tstop
            ctl += code_alters((r, b, k), prev)
            prev = (r, b, k)
            ctl += ["tran %g %.5g 0 %g%s" % (TSTEP, tstop, TMAX, " uic" if uic else ""),
                    "wrdata %s_x%d.txt v(fb) v(div)" % (name, j), "destroy all"]
        rel = "pwl(0 {vdd} %g {vdd} %g 0)" % (t_rel, t_rel + T_EDGE)
        body = ring_first(rel) + dac_chain() + ring_loads("0")
        run_spice(name + "_s5", deck("direct transients of the whole chain", None, body, "\n".join(ctl), "rshunt=1e12"))
        got = {}
        for j in todo:
            path = os.path.join(RUN, "%s_x%d.txt" % (name, j))
            if not os.path.isfile(path):
                continue
            t, fb, _ = tran_data(path, stops[j])
            r = [x for x in rises(t, fb, t_rel + T_EDGE / 2)]
            if len(r) < SETTLE + PER + 1:
                fail("%s: too few ring periods in the direct transient" % os.path.basename(path))
            got[j] = PER / (r[SETTLE + PER] - r[SETTLE])
        return got
    out = run("nom", list(range(len(codes))), T_REL, False)
    miss = [j for j in range(len(codes)) if j not in out]
    if miss:
        print("# nom_s5: initial .op failed at %d code(s); rerun from zero with the ring held %g ns" % (len(miss), T_HOLD * 1e9))
        out.update(run("nomu", miss, T_HOLD, True))
    if len(out) != len(codes):
        fail("nom_s5: the direct transient failed at a landing code, with and without its .op")
    return [out[j] for j in range(len(codes))]


def search(tag, seed, ks, fcode, delta):
    """The logic's band search for every N at once, one ngspice run of .op points per step (the codes
    a step visits depend on the previous decisions). fcode(n, ictrl) -> f under retention."""
    steps = [("rng", 1), ("rng", 0)] + [("band", bit) for bit in range(7, -1, -1)]
    state = {n: (0, 128) for n in NS}  # band = 128 (mid-scale) during the two range steps
    memo = {}
    for si, (kind, bit) in enumerate(steps):
        trial = {}
        for n in NS:
            r, b = state[n]
            if kind == "rng":
                r |= 1 << bit
            else:
                b = (0 if bit == 7 else b) | 1 << bit
            trial[n] = (r, b, ks[n])
        need = sorted(set(c for c in trial.values() if c not in memo))
        if need:
            memo.update(zip(need, ops(tag, seed, "q%d" % si, need)))
        for n in NS:
            r, b, _ = trial[n]
            if delta[n] + W * n / fcode(n, memo[trial[n]]) < W * T_REF:  # reached: ring fast, clear the bit
                if kind == "rng":
                    r &= ~(1 << bit)
                else:
                    b &= ~(1 << bit)
            state[n] = (r, b)
    return state, memo


def landing(th, target, fc):
    """Thermometer count with its fraction at which f = target, linear between adjacent counts (extended
    linearly beyond 0 and 15 with the end steps). th: {count: ictrl}; None when the counts in th do
    not bracket the target."""
    fk = {k: fc(i) for k, i in th.items()}
    for k in range(15):
        if k in fk and k + 1 in fk and fk[k] <= target <= fk[k + 1]:
            return k + (target - fk[k]) / (fk[k + 1] - fk[k])
    if 0 in fk and 1 in fk and target < fk[0]:
        return (target - fk[0]) / (fk[1] - fk[0])
    if 14 in fk and 15 in fk and target > fk[15]:
        return 15 + (target - fk[15]) / (fk[15] - fk[14])
    return None


# ---------------------------------------------------------------- main
def main():
    os.makedirs(RUN, exist_ok=True)
    with open(os.path.join(RUN, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches/lib/kitcells.py"), KIT,
                        "BUFx12f_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R"])
    if r.returncode != 0:
        fail("kitcells.py could not extract the kit cells")

    ks = {n: k_s(n) for n in NS}
    for parent, child in (("ring", "ringbias"), ("osc", "ring")):
        with open(os.path.join(ROOT, "cells/%s.sp" % parent)) as f:
            inst = [l.split() for l in f if l[:1].upper() in ("X", "N", "M")]
        if not inst or inst[0][0][:1].upper() != "X" or inst[0][-1].lower() != child:
            fail("cells/%s.sp must instantiate %s first (the DC decks reproduce the bias head's mismatch draws)"
                 % (parent, child))
    print("# tuning at corner %s: simulated = .op/dc of the DACs into ringbias (S1, S3), ring+divider+"
          "retention+outbuf transients on ictrl sunk by a tdac replica (S2), restart-latency runs N=8,11,15 (S4, nominal), "
          "whole-chain transients at the landing codes N=8,11,15 (S5, nominal); computed = f(code) by log-log "
          "interpolation of S2 at the S1/S3 currents, delta(N) linear in T_vco, the band search rule, the "
          "landing codes (see the header of benches/tuning.py)." % CORNER)
    print("# preset rule k_s(N) = ceil(%.2f + (delta/(W T_ref) - s)/u), W = %d, table from %s:" % (K0, W, PRESET_RUN))
    for n in NS:
        print("# N = %2d: delta %.1f ps, s %+.3f %%, u %.4f %% -> D = %.3f units, k_s = %d"
              % ((n,) + PRESET_TT[n] + (preset_offset(n), ks[n])))
    for n in NS:
        print("ks_N%d = %d" % (n, ks[n]))

    results, delta, shift, json_nom = {}, {}, {}, {}
    fstar = {n: W * n / (W * T_REF - delta_nom(n)) for n in NS}  # search threshold with delta's nominal value
    nom_curve = None
    for name, seed in SEEDS:
        tag = name
        (i_min, ic_min), (i_max, ic_max), (i_fixed, ic_fixed) = ops(tag, seed, "s1", [(0, 0, 0), (3, 255, 15), FIXED], True)
        end = {i_min: (0, ic_min), i_max: (15, ic_max)}  # the replica at the ends' own count and icomp
        rep = i_fixed / ic_fixed  # ictrl/icomp of the tdac at count K_REP (FIXED's count): sizes the replica
        if not i_max > i_min:
            fail("%s: ictrl at the highest codes (%.4g A) is not above the lowest (%.4g A)" % (name, i_max, i_min))
        if seed is None:
            # S2, nominal: the range ends, one point between the highest threshold and the top (the
            # plot's upper bands), and below, one point at each N's threshold
            coarse = [i_min, i_min ** 0.25 * i_max ** 0.75, i_max]
            # the expected f only sizes the run length: 1.5 GHz at the lowest current, f ~ ictrl^0.75
            pts = s2_freq(tag, seed, [(i, 1.5e9 * (i / i_min) ** 0.75, PER_END if i != coarse[1] else PER,
                                       end.get(i)) for i in coarse], "c", rep)
            nom_lo, nom_hi = pts[0][0], pts[-1][0]
            curve = Curve(pts)
            pts += s2_freq(tag, seed, [(curve.inv(fstar[n]), fstar[n]) for n in NS], "l", rep, fit=True)
            curve = nom_curve = Curve(pts)
            # S4: delta(N) under retention at the current of the search threshold, N = 8, 11, 15;
            # delta and the retention shift are then taken linear in T_vco (checked at N = 11)
            w16 = os.environ.get("TUNING_W16_CHECK") == "1"
            runs = [(n, curve.inv(fstar[n]), fstar[n], 1) for n in N_DELTA]
            if w16:
                runs.append((8, curve.inv(fstar[8]), fstar[8], W))
            d = s4_delta(runs, rep)
            meas = {n: (d[j][1], d[j][0], (1.0 / d[j][1]) / curve.f(d[j][4]) - 1.0, d[j][3])
                    for j, n in enumerate(N_DELTA)}
            (ta, da, sa, _), (tb, db, sb, _) = meas[N_DELTA[0]], meas[N_DELTA[-1]]
            for n in NS:
                tv = 1.0 / fstar[n]  # the ring's period under retention near the decision
                delta[n] = da + (db - da) * (tv - ta) / (tb - ta)
                shift[n] = sa + (sb - sa) * (tv - ta) / (tb - ta)
            for n in N_DELTA:
                print("delta_meas_N%d_ps = %.2f" % (n, meas[n][1] * 1e12))
                print("restart_edge_N%d_ps = %.2f" % (n, meas[n][3] * 1e12))
                print("f_retain_shift_N%d_pct = %.4f" % (n, 100 * meas[n][2]))
            mid, tm = N_DELTA[1], meas[N_DELTA[1]][0]
            print("delta_fit_err_N%d_ps = %.3f" % (mid, (da + (db - da) * (tm - ta) / (tb - ta) - meas[mid][1]) * 1e12))
            for n in NS:
                print("delta_N%d_ps = %.2f" % (n, delta[n] * 1e12))
                print("f_retain_shift_fit_N%d_pct = %.4f" % (n, 100 * shift[n]))
            if w16:
                print("delta_W16_check_N8_ps = %.2f" % (d[-1][0] * 1e12))
        else:
            # S2, seed: f at the seed's two end currents and at the nominal thresholds of N = 8 and 15.
            # The seed's curve passes through these 4 points; inside, it takes the nominal points times
            # the seed's ratio to nominal (linear in log ictrl between the two threshold points).
            # Run lengths: the nominal f times the seed's ratio at the top (its first, short run), less 7 %.
            def fnom(i):  # nominal f, extended beyond the nominal ends (run lengths only)
                if i < nom_lo:
                    return nom_curve.f(nom_lo) * (i / nom_lo) ** 0.9
                return nom_curve.f(nom_hi) * (i / nom_hi) ** 0.7 if i > nom_hi else nom_curve.f(i)
            top = s2_freq(tag, seed, [(i_max, 0.9 * fnom(i_max), PER_END, end[i_max])], "t", rep)
            r_top = top[0][1] / fnom(top[0][0])
            cur = [i_min, nom_curve.inv(fstar[8]), nom_curve.inv(fstar[15])]
            sp = s2_freq(tag, seed, [(i, 0.93 * r_top * fnom(i), PER_END if i == i_min else PER, end.get(i))
                                     for i in cur], "c", rep) + top
            cur = [p[0] for p in sp]  # the currents as read (the replica's offsets move them by < 2 %)
            (xa, ra), (xb, rb) = [(math.log(i), f / nom_curve.f(i)) for i, f in sp[1:3]]
            print("# %s: f ratio to nominal at the thresholds of N = 8 and 15: %.5f %.5f" % (name, ra, rb))
            rpts = sorted((math.log(i), f / fnom(i)) for i, f in sp)  # the ratio at all 4 of the seed's points

            def ratio(i):  # linear in log ictrl between the seed's points, constant beyond them
                x = min(max(math.log(i), rpts[0][0]), rpts[-1][0])
                k = 0
                while k < len(rpts) - 2 and x > rpts[k + 1][0]:
                    k += 1
                (x0, r0), (x1, r1) = rpts[k], rpts[k + 1]
                return r0 + (r1 - r0) * (x - x0) / (x1 - x0)
            inner = [(i, f * ratio(i)) for i, f in pts if i_min * 1.002 < i < i_max / 1.002
                     and all(abs(math.log(i / c)) > 2e-3 for c in cur)]
            curve = Curve(sp + inner)
        lands, memo = search(tag, seed, ks, lambda n, i: curve.f(i) * (1 + shift[n]), delta)
        band_plot = sorted(set(list(range(0, 256, 32)) + [255]))
        extra = [(rg, b, 0) for rg in range(4) for b in band_plot] if seed is None else []
        u_est = None if seed is None else {n: results["nominal"]["res"][n]["u"] for n in NS}
        th, up, ex = s3_therm(tag, seed, lands, ks, extra, u_est, curve.f, memo)
        res = {}
        for n in NS:
            code = landing(th[n], n * F_REF, curve.f)
            if code is None:
                fail("%s: no landing code for N = %d" % (name, n))
            if 0 in th[n] and 15 in th[n]:
                u = (curve.f(th[n][15]) - curve.f(th[n][0])) / 15 / (n * F_REF)
            else:  # seeds: the unit from the counts taken
                k1, k2 = min(th[n]), max(th[n])
                u = (curve.f(th[n][k2]) - curve.f(th[n][k1])) / (k2 - k1) / (n * F_REF)
            # band step at the landing, in thermometer units: f(band + 1) / f(band) at count k_s
            stp = (curve.f(up[n]) / curve.f(th[n][ks[n]]) - 1) / u if n in up else float("nan")
            res[n] = dict(rng=lands[n][0], band=lands[n][1], code=code, u=u, step=stp,
                          fk=[curve.f(th[n][k]) for k in range(16)] if seed is None else None)
        f_min, f_max, f_fixed = curve.f(i_min), curve.f(i_max), curve.f(i_fixed)
        results[name] = dict(res=res, f_fixed=f_fixed, f_min=f_min, f_max=f_max)
        print("# %s: f_min %.4f GHz, f_max %.4f GHz, landing (rng/band/code) %s, at %.0f s" % (
            name, f_min / 1e9, f_max / 1e9,
            " ".join("N%d:%d/%d/%.2f" % (n, res[n]["rng"], res[n]["band"], res[n]["code"]) for n in NS),
            time.time() - T_START))
        sys.stdout.flush()
        if seed is None:
            json_nom = dict(
                band_plot=band_plot,
                band_sweep={str(rg): [curve.f(ex[rg * len(band_plot) + j]) for j in range(len(band_plot))]
                            for rg in range(4)},
                landing={str(n): dict(rng=res[n]["rng"], band=res[n]["band"], code=res[n]["code"],
                                      f_therm=res[n]["fk"]) for n in NS},
                f_ictrl=sorted(pts))
            json_nom.update(corner=CORNER, vdd=VDD, ks={str(n): ks[n] for n in NS},
                            delta_ps={str(n): delta[n] * 1e12 for n in NS},
                            seeds={"nominal": {str(n): res[n]["code"] for n in NS}})
            with open(os.path.join(RUN, "tuning_sweep.json"), "w") as f:  # rewritten with the seeds at the end
                json.dump(json_nom, f, indent=1)
            for n in NS:
                u = res[n]["u"]
                print("u_N%d_pct = %.4f" % (n, 100 * u))
                print("band_step_N%d_units = %.2f" % (n, res[n]["step"]))
                # the search leaves f(band, k_s) under retention just below the threshold, so the landing
                # lies in [floor, floor + band step]: floor = k_s - (delta/(W T_ref) - shift)/u
                d_u = (delta[n] / (W * T_REF) - shift[n]) / u
                print("preset_offset_N%d_units = %.3f" % (n, d_u))
                print("landing_floor_N%d = %.3f" % (n, ks[n] - d_u))
            # S5: direct whole-chain check at the landing code of N = 8, 11, 15
            kk = {n: min(15, max(0, round(res[n]["code"]))) for n in N_DELTA}
            dc_ = [(res[n]["rng"], res[n]["band"], kk[n], 0.97 * res[n]["fk"][kk[n]]) for n in N_DELTA]
            fd = s5_direct(dc_)
            errs = []
            for j, n in enumerate(N_DELTA):
                fi = res[n]["fk"][dc_[j][2]]
                u = (res[n]["fk"][15] - res[n]["fk"][0]) / 15 / (n * F_REF)
                errs.append((fi / fd[j] - 1, (fi / fd[j] - 1) / u))
                print("f_direct_N%d_ghz = %.5f" % (n, fd[j] / 1e9))
                print("f_interp_N%d_ghz = %.5f" % (n, fi / 1e9))
            e = max(errs, key=lambda x: abs(x[0]))
            print("interp_err_max_pct = %.4f" % (100 * e[0]))
            print("interp_err_max_units = %.3f" % e[1])

    # ---------------------------------------------------------------- figures
    nom = results["nominal"]
    for n in NS:
        codes = [results[s]["res"][n]["code"] for s, _ in SEEDS]
        r0 = nom["res"][n]
        print("landing_N%d_rng = %d" % (n, r0["rng"]))
        print("landing_N%d_band = %d" % (n, r0["band"]))
        print("landing_N%d_code = %.3f" % (n, r0["code"]))
        print("landing_N%d_code_lo = %.3f" % (n, min(codes)))
        print("landing_N%d_code_hi = %.3f" % (n, max(codes)))
    ff = [results[s]["f_fixed"] for s, _ in SEEDS]
    print("f_fixed_code = %d%03d%02d" % FIXED)
    print("f_fixed_ghz = %.5f" % (nom["f_fixed"] / 1e9))
    print("f_fixed_seed_min_ghz = %.5f" % (min(ff) / 1e9))
    print("f_fixed_seed_max_ghz = %.5f" % (max(ff) / 1e9))
    print("f_min_nominal_ghz = %.5f" % (nom["f_min"] / 1e9))
    print("f_max_nominal_ghz = %.5f" % (nom["f_max"] / 1e9))
    all_codes = [results[s]["res"][n]["code"] for s, _ in SEEDS for n in NS]
    print("f_min_ghz = %.5f" % (max(results[s]["f_min"] for s, _ in SEEDS) / 1e9))
    print("f_max_ghz = %.5f" % (min(results[s]["f_max"] for s, _ in SEEDS) / 1e9))
    print("code_min = %.3f" % min(all_codes))
    print("code_max = %.3f" % max(all_codes))
    steps = [results[s]["res"][n]["step"] for s, _ in SEEDS for n in NS if results[s]["res"][n]["step"] == results[s]["res"][n]["step"]]
    print("band_step_nominal_max_units = %.2f" % max(steps))
    print("dc_ops = %d" % N_OPS[0])
    print("dc_ops_fallback = %d" % N_FALLBACK[0])
    json_nom.update(corner=CORNER, vdd=VDD, ks={str(n): ks[n] for n in NS},
                    delta_ps={str(n): delta[n] * 1e12 for n in NS},
                    seeds={s: {str(n): results[s]["res"][n]["code"] for n in NS} for s, _ in SEEDS})
    with open(os.path.join(RUN, "tuning_sweep.json"), "w") as f:
        json.dump(json_nom, f, indent=1)
    print("run_time_s = %.1f" % (time.time() - T_START))


if __name__ == "__main__":
    main()
