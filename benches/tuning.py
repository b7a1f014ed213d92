#!/usr/bin/env python3
"""tuning: saatick's tuning-range and band-search bench (rows range_low, range_high, landing_low,
landing_high; design review R1, R2, R3).

Run by `signoff` once per corner from the project's root (command bench, cell = "tdac"). It reads
SIGNOFF_HEADER (models, temperature, .param vdd rscale cscale cwire cwire_osc), SIGNOFF_NETLIST (the
leaf cells), SIGNOFF_DIR (its only working folder), SIGNOFF_VDD and SIGNOFF_CORNER, and includes the
parents cells/ring.sp and cells/divider.sp from the repository.

What is simulated (ngspice, single-threaded, one process at a time, at the corner), for the nominal
netlist (vtmis = 0) and 8 named mismatch seeds s101..s108 (vtmis = 0.01, .option seed = 101..108):
  S1 DC sweeps (dc with continuation) of bias + banddac + tdac into the ring's bias head, the ring
     held in reset: ictrl at every (rng, band) at the therm counts the search uses, at therm 0 and 15.
  S2 Transients of the ring with its real loads (the transistor divider and the retention stage
     with outbuf and the PHY's first buffer on fb) driven by an ideal current sunk from ictrl:
     f at 5 log-spaced currents from the lowest to the highest DAC current, then at the current of
     each N's search threshold (8 more points). f from 4 periods after 3 settling periods.
  S3 DC sweeps of the thermometer (0..15) at each N's landing (rng, band) and at the fixed code.
  Nominal netlist only:
  S4 Per N, one transient of ring and divider released from reset together (ring_rst = div_rst,
     one 5 ps edge), under retention as in the search, at the current of the search threshold:
     delta(N) = t(2nd div rising edge after release) - 2 N T_vco, T_vco measured in the same run.
     One run to the W = 16th div edge (N = 8) checks that extrapolation.
  S5 Per N, a direct transient of the whole chain (DACs at the landing code, ring, divider,
     retention released) against the interpolated f at that code (interp_err).
What is computed from those measurements (python, no simulation):
  f(code) = f(ictrl(code)), monotone cubic interpolation of S2 in log f against log ictrl;
  the search rule of architecture.md 'bandsearch' (below) on f(code) and delta(N); the landing code
  (thermometer count with its fraction at which the chosen rng and band give N x 300 MHz, linear
  between the integer counts of S3); the worst over the 9 samples.

Band search rule (the logic's, design review R1): 10 steps, rng1, rng0, then band7..band0, each bit
set tentatively and cleared when `reached`; during the two range steps band = 128 (mid-scale); the
thermometer is held at the preset count k_s(N) and prop_s = prop_l = 0. Each step releases ring_rst
and div_rst on one reference edge; `reached` is raised at the W = 16th div rising edge, and the
decision is whether it was there at reference edge 16: reached <=> delta(N) + W N / f < W T_ref.
Preset rule, from delta's nominal value 0.5 T_vco + 30 ps and u = 0.095 % of f per unit:
  k_s(N) = ceil(3.25 + (0.5 / (N f_ref) + 30 ps) / (W T_ref u))  -> landing in about [k_s - e, k_s - e + 8].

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

F_REF = 300e6
T_REF = 1.0 / F_REF
W = 16                       # div edges counted by the search window
NS = list(range(8, 16))      # N = 8 + p[2:0]
SEEDS = [("nominal", None)] + [("s%d" % n, n) for n in range(101, 109)]
U_NOM = 0.00095              # thermometer unit, share of f (architecture.md: 0.09 to 0.10 %)
K0 = 3.25                    # lowest landing the preset aims at
FIXED = (1, 128, 8)          # code at which the spread of f over corners is printed
T_REL = 20e-12               # reset release (start of the 5 ps edge)
T_EDGE = 5e-12
T0 = T_REL + T_EDGE / 2      # release instant, 50 % of the edge
RELEASE = "pwl(0 {vdd} %g {vdd} %g 0)" % (T_REL, T_REL + T_EDGE)  # ring_rst = div_rst
TSTEP, TMAX = 1e-12, 2e-12   # trap, max step 2 ps (>= 100 steps a cycle at 5 GHz)
SETTLE, PER = 3, 4           # periods skipped after release, periods measured
N_COARSE = 5
T_START = time.time()


def delta_nom(n):
    return 0.5 / (n * F_REF) + 30e-12


def k_s(n):
    return math.ceil(K0 + delta_nom(n) / (W * T_REF) / U_NOM)


def fail(msg):
    print("# FAIL: %s" % msg)
    print("tuning: FAIL: %s" % msg, file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail("environment variable %s is not set" % name)
    return v


ROOT = os.getcwd()
HEADER = os.path.abspath(env("SIGNOFF_HEADER"))
NETLIST = os.path.abspath(env("SIGNOFF_NETLIST"))
RUN = os.path.abspath(env("SIGNOFF_DIR"))
CORNER = env("SIGNOFF_CORNER")
VDD = float(env("SIGNOFF_VDD"))
KIT = os.path.join(RUN, "kit.sp")
for f in (HEADER, NETLIST, os.path.join(ROOT, "cells/ring.sp"), os.path.join(ROOT, "cells/divider.sp")):
    if not os.path.isfile(f):
        fail("missing file %s" % f)


# ---------------------------------------------------------------- decks
def ring_first(rst):
    """The ring (with its bias head), first in every deck: a seed then gives its devices the same
    offsets in every deck (ngspice draws agauss in instance order)."""
    return """Vvdd vdd 0 {vdd}
Vrst rst 0 %s
Vdis clk_dis 0 0
Xring vdd 0 ictrl rst clk_dis fb ictrl_n ictrl_p ring
""" % rst


def ring_loads(retain):
    """The ring's loads: the transistor divider and the retention stage with outbuf and the PHY's first
    buffer (kit BUFx12f_ASAP7_75t_R and 2 fF). Placed after the DAC chain where both are present."""
    return """Vret clk_retain 0 %s
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
Xret vdd 0 fb ret clk_retain 0 ret_nc ictrl_n ictrl_p cgate
Xob vdd 0 ret clk_out outbuf
Xphy 0 vdd clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}
""" % retain


def dac_chain():
    """bias + banddac + tdac sinking ictrl through a 0 V meter; codes from three control voltages."""
    s = ["Xbias vdd 0 rng1 rng0 iref bias",
         "Xband vdd 0 iref " + " ".join("band%d" % b for b in range(7, -1, -1)) + " icomp banddac",
         "Xtdac vdd 0 icomp " + " ".join("therm%d" % b for b in range(14, -1, -1)) +
         " prop_s prop_l ictrl_d tdac",
         "Vim ictrl ictrl_d 0",
         "Vprs prop_s 0 0", "Vprl prop_l 0 0",
         "Vcrng crng 0 0", "Vcband cband 0 0", "Vctherm ctherm 0 0"]
    for b in range(2):
        s.append("Brng%d rng%d 0 V = {vdd} * (floor(V(crng)/%d+1e-3) - 2*floor(V(crng)/%d+1e-3))"
                 % (b, b, 2 ** b, 2 ** (b + 1)))
    for b in range(8):
        s.append("Bband%d band%d 0 V = {vdd} * (floor(V(cband)/%d+1e-3) - 2*floor(V(cband)/%d+1e-3))"
                 % (b, b, 2 ** b, 2 ** (b + 1)))
    for j in range(15):  # count k turns on units 0..k-1
        s.append("Btherm%d therm%d 0 V = {vdd} * (V(ctherm) > %d.5)" % (j, j, j))
    return "\n".join(s) + "\n"


def deck(title, seed, body, control):
    s = ["* tuning: %s (corner %s, %s)" % (title, CORNER, "nominal" if seed is None else "seed %d" % seed)]
    if seed is not None:
        s.append(".option seed=%d" % seed)  # before the header: ngspice keeps the first seed option
    s += [".include %s" % HEADER,
          ".param vtmis=%s" % ("0" if seed is None else "0.01"),
          ".option method=trap",
          ".include %s" % NETLIST,
          ".include %s" % KIT,
          ".include %s" % os.path.join(ROOT, "cells/ring.sp"),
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


def dc_values(path, n):
    rows = read_rows(path, 2)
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


def period(t, fb, path):
    r = rises(t, fb, T0)
    if len(r) < SETTLE + PER + 1:
        return None
    return (r[SETTLE + PER] - r[SETTLE]) / PER


# ---------------------------------------------------------------- interpolation (log-log PCHIP)
class Curve:
    def __init__(self, pts):
        pts = sorted(pts)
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
        if x < self.x[0] - 0.02 or x > self.x[-1] + 0.02:
            fail("ictrl %.4g A lies outside the measured f(ictrl) range" % i)
        k = 0
        while k < len(self.x) - 2 and x > self.x[k + 1]:
            k += 1
        if x < self.x[0] or x > self.x[-1]:  # within 2 %: extend with the end slope
            j = 0 if x < self.x[0] else len(self.x) - 1
            return math.exp(self.y[j] + self.m[j] * (x - self.x[j]))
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
def s1_grid(tag, seed, klist):
    ctl = []
    for k in klist:
        ctl += ["alter vctherm dc = %d" % k, "dc vcband 0 255 1 vcrng 0 3 1",
                "wrdata %s_g%d.txt vim#branch" % (tag, k), "destroy all"]
    run_spice(tag + "_s1", deck("DC grid of ictrl", seed, ring_first("{vdd}") + dac_chain(), "\n".join(ctl)))
    return {k: dc_values(os.path.join(RUN, "%s_g%d.txt" % (tag, k)), 1024) for k in klist}


def s2_freq(tag, seed, currents, label):
    """f at each ideal current (ring running, retention released)."""
    ctl, stops = [], []
    for j, (i, fest) in enumerate(currents):
        tstop = T0 + (SETTLE + PER + 2.5) / fest
        stops.append(tstop)
        ctl += ["alter iring dc = %.6e" % i, "tran %g %.5g 0 %g" % (TSTEP, tstop, TMAX),
                "wrdata %s_%s%d.txt v(fb) v(div)" % (tag, label, j), "destroy all"]
    body = ring_first(RELEASE) + ring_loads("0") + "Iring ictrl 0 dc 0\n"
    run_spice("%s_s2%s" % (tag, label), deck("f(ictrl) transients", seed, body, "\n".join(ctl)))
    out = []
    for j, (i, fest) in enumerate(currents):
        path = os.path.join(RUN, "%s_%s%d.txt" % (tag, label, j))
        t, fb, _ = tran_data(path, stops[j])
        p = period(t, fb, path)
        if p is None:
            fail("%s: fewer than %d ring periods at ictrl = %.4g A (expected about %.3g GHz)"
                 % (os.path.basename(path), SETTLE + PER, i, fest / 1e9))
        out.append((i, 1.0 / p))
    return out


def s3_therm(tag, seed, codes):
    ctl = []
    for j, (r, b) in enumerate(codes):
        ctl += ["alter vcrng dc = %d" % r, "alter vcband dc = %d" % b, "dc vctherm 0 15 1",
                "wrdata %s_th%d.txt vim#branch" % (tag, j), "destroy all"]
    run_spice(tag + "_s3", deck("DC thermometer sweeps", seed, ring_first("{vdd}") + dac_chain(), "\n".join(ctl)))
    return [dc_values(os.path.join(RUN, "%s_th%d.txt" % (tag, j)), 16) for j in range(len(codes))]


def s4_delta(runs):
    """runs: list of (n, ictrl, fest, n_div_edges). Returns per run (delta_2 or delta_W, T_vco, delta_1)."""
    ctl, stops = [], []
    for j, (n, i, fest, ne) in enumerate(runs):
        p = n - 8
        tstop = T0 + (ne * n + 3) / fest
        stops.append(tstop)
        ctl += ["alter vp2 dc = %g" % (VDD * (p >> 2 & 1)), "alter vp1 dc = %g" % (VDD * (p >> 1 & 1)),
                "alter vp0 dc = %g" % (VDD * (p & 1)), "alter iring dc = %.6e" % i,
                "tran %g %.5g 0 %g" % (TSTEP, tstop, TMAX), "wrdata nom_d%d.txt v(fb) v(div)" % j, "destroy all"]
    body = ring_first(RELEASE) + ring_loads("{vdd}") + "Iring ictrl 0 dc 0\n"
    run_spice("nom_s4", deck("restart latency delta(N)", None, body, "\n".join(ctl)))
    out = []
    for j, (n, i, fest, ne) in enumerate(runs):
        path = os.path.join(RUN, "nom_d%d.txt" % j)
        t, fb, dv = tran_data(path, stops[j])
        rd, rf = rises(t, dv, T0), rises(t, fb, T0)
        if len(rd) < ne:
            fail("%s: %d div edges after release, %d needed (N = %d)" % (os.path.basename(path), len(rd), ne, n))
        steady = [x for x in rf if x <= rd[ne - 1]][SETTLE:]
        if len(steady) < 3:
            fail("%s: too few ring periods to measure T_vco" % os.path.basename(path))
        tv = (steady[-1] - steady[0]) / (len(steady) - 1)
        out.append((rd[ne - 1] - T0 - ne * n * tv, tv, rd[0] - T0 - n * tv))
    return out


def s5_direct(codes):
    ctl, stops = [], []
    for j, (r, b, k, fest) in enumerate(codes):
        tstop = T0 + (SETTLE + PER + 2.5) / fest
        stops.append(tstop)
        ctl += ["alter vcrng dc = %d" % r, "alter vcband dc = %d" % b, "alter vctherm dc = %d" % k,
                "tran %g %.5g 0 %g" % (TSTEP, tstop, TMAX), "wrdata nom_x%d.txt v(fb) v(div)" % j, "destroy all"]
    body = ring_first(RELEASE) + dac_chain() + ring_loads("0")
    run_spice("nom_s5", deck("direct transients of the whole chain", None, body, "\n".join(ctl)))
    out = []
    for j in range(len(codes)):
        path = os.path.join(RUN, "nom_x%d.txt" % j)
        t, fb, _ = tran_data(path, stops[j])
        p = period(t, fb, path)
        if p is None:
            fail("%s: too few ring periods in the direct transient" % os.path.basename(path))
        out.append(1.0 / p)
    return out


def search(n, fcode, delta):
    """The logic's band search. fcode(rng, band) -> f with therm at k_s(n). Returns (rng, band)."""
    def reached(r, b):
        return delta + W * n / fcode(r, b) < W * T_REF
    rng, band = 0, 128
    for bit in (1, 0):
        rng |= 1 << bit
        if reached(rng, band):
            rng &= ~(1 << bit)
    band = 0
    for bit in range(7, -1, -1):
        band |= 1 << bit
        if reached(rng, band):
            band &= ~(1 << bit)
    return rng, band


def landing(fk, target):
    """Thermometer count with its fraction at which f = target, linear between counts (extended
    linearly beyond 0 and 15 with the end steps)."""
    for k in range(15):
        if fk[k] <= target <= fk[k + 1]:
            return k + (target - fk[k]) / (fk[k + 1] - fk[k])
    if target < fk[0]:
        return (target - fk[0]) / (fk[1] - fk[0])
    return 15 + (target - fk[15]) / (fk[15] - fk[14])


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
    klist = sorted(set(ks.values()) | {0, 15})
    print("# tuning at corner %s: simulated = DC sweeps of the DACs into ringbias (S1, S3), ring+divider+"
          "retention transients on an ideal ictrl (S2), restart-latency runs (S4, nominal), direct whole-chain "
          "transients at the landing codes (S5, nominal); computed = f(code) by log-log interpolation of S2 at the "
          "S1/S3 currents, the band search rule, the landing codes." % CORNER)
    print("# preset rule k_s(N) = ceil(%.2f + (0.5/(N f_ref) + 30 ps)/(W T_ref u)), u = %.3f %%, W = %d"
          % (K0, U_NOM * 100, W))
    for n in NS:
        print("ks_N%d = %d" % (n, ks[n]))

    results, delta, shift, json_nom = {}, {}, {}, {}
    for name, seed in SEEDS:
        tag = name
        grid = s1_grid(tag, seed, klist)
        i_all = [x for k in klist for x in grid[k]]
        i_lo, i_hi = min(i_all), max(i_all)
        coarse = [i_lo * (i_hi / i_lo) ** (j / (N_COARSE - 1)) for j in range(N_COARSE)]
        # expected f only sizes the run length: assume 1.6 GHz at the lowest current, f ~ ictrl^0.6
        pts = s2_freq(tag, seed, [(i, 1.6e9 * (i / i_lo) ** 0.6) for i in coarse], "c")
        curve = Curve(pts)
        fstar = {n: W * n / (W * T_REF - delta_nom(n)) for n in NS}
        local = [(curve.inv(fstar[n]), fstar[n]) for n in NS]
        pts += s2_freq(tag, seed, local, "l")
        curve = Curve(pts)
        if seed is None:
            # S4 at the nominal netlist: delta(N) under retention, at the current of the search threshold
            runs = [(n, curve.inv(fstar[n]), fstar[n], 2) for n in NS] + [(8, curve.inv(fstar[8]), fstar[8], W)]
            d = s4_delta(runs)
            for j, n in enumerate(NS):
                delta[n] = d[j][0]
                shift[n] = (1.0 / d[j][1]) / curve.f(runs[j][1]) - 1.0  # f under retention vs released
                print("delta_N%d_ps = %.2f" % (n, delta[n] * 1e12))
                print("delta1_N%d_ps = %.2f" % (n, d[j][2] * 1e12))
            print("delta_W16_check_N8_ps = %.2f" % (d[-1][0] * 1e12))
            print("delta_extrapolation_err_ps = %.3f" % ((d[-1][0] - delta[8]) * 1e12))
            print("f_retain_shift_max_pct = %.4f" % (100 * max(abs(x) for x in shift.values())))
        f_at = lambda i: curve.f(i)
        lands = {}
        for n in NS:
            g = grid[ks[n]]
            lands[n] = search(n, lambda r, b: f_at(g[r * 256 + b]) * (1 + shift[n]), delta[n])
        codes = [lands[n] for n in NS] + [FIXED[:2]]
        th = s3_therm(tag, seed, codes)
        res = {}
        for j, n in enumerate(NS):
            fk = [f_at(i) for i in th[j]]
            res[n] = dict(rng=lands[n][0], band=lands[n][1], code=landing(fk, n * F_REF), fk=fk, ik=th[j])
        f_fixed = f_at(th[-1][FIXED[2]])
        f_min, f_max = f_at(grid[0][0]), f_at(grid[15][3 * 256 + 255])
        results[name] = dict(res=res, f_fixed=f_fixed, f_min=f_min, f_max=f_max)
        print("# %s: f_min %.4f GHz, f_max %.4f GHz, landing %s" % (
            name, f_min / 1e9, f_max / 1e9,
            " ".join("N%d:%d/%d/%.2f" % (n, res[n]["rng"], res[n]["band"], res[n]["code"]) for n in NS)))
        sys.stdout.flush()
        if seed is None:
            json_nom = dict(
                band_sweep={str(rg): [f_at(grid[0][rg * 256 + b]) for b in range(256)] for rg in range(4)},
                landing={str(n): dict(rng=res[n]["rng"], band=res[n]["band"], code=res[n]["code"],
                                      f_therm=res[n]["fk"]) for n in NS},
                f_ictrl=sorted(pts))
            # S5: direct whole-chain check at each N's landing code
            direct_codes = [(res[n]["rng"], res[n]["band"], min(15, max(0, round(res[n]["code"]))), n * F_REF) for n in NS]
            fd = s5_direct(direct_codes)
            errs = []
            for j, n in enumerate(NS):
                k = direct_codes[j][2]
                fi = res[n]["fk"][k]
                u = (res[n]["fk"][15] - res[n]["fk"][0]) / 15 / (n * F_REF)
                errs.append((fi / fd[j] - 1, (fi / fd[j] - 1) / u))
                print("u_N%d_pct = %.4f" % (n, 100 * u))
                print("f_direct_N%d_ghz = %.5f" % (n, fd[j] / 1e9))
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
    json_nom.update(corner=CORNER, vdd=VDD, ks={str(n): ks[n] for n in NS},
                    delta_ps={str(n): delta[n] * 1e12 for n in NS},
                    seeds={s: {str(n): results[s]["res"][n]["code"] for n in NS} for s, _ in SEEDS})
    with open(os.path.join(RUN, "tuning_sweep.json"), "w") as f:
        json.dump(json_nom, f, indent=1)
    print("run_time_s = %.1f" % (time.time() - T_START))


if __name__ == "__main__":
    main()
