"""Random-jitter budget of saatick, an ESTIMATE (row random_jitter, figure model.rj_ps).

Sources, each from ngspice runs at the corner (decks in benches/jitter/) and numpy:
  ring      impulse sensitivity h(phase) = dt/dq [s/C] from small charge kicks at the five ring
            nodes in one transient (ring_isf.sp), times the short-circuit noise current of every
            stage device at 40 bias points of the cycle (ring_frozen.sp, .noise of the frozen
            stages), plus the ring's bias head (bias_noise.sp or dac_noise.sp):
              white   S_y = sum_dev < h^2 S_th,dev >
              flicker S_y = sum_dev < |h| sqrt(S_fl,dev) >^2      (|h|: no cancellation, an upper bound)
            y = dx/dt is the ring's fractional frequency noise, x its timing [s].
  dacs      bias + banddac + tdac (+ rcdac) at the landing codes, .noise of the gate lines'
            voltages weighted by the ring's measured sensitivities ap, an [1/V] (bias steps in
            the same transient): y = ap v(ictrl_p) + an v(ictrl_n).
  bbpd_refbuf, divider
            timing noise per reference edge: ref_tran.sp (refbuf on the 50 ohm reference, the
            divider on an ideal fb, a StrongARM with balanced inputs), then one frozen deck a block.
            Static nodes of the edge's path, each at its crossing: sigma^2 = sum S_sc tau / (2 I^2)
            (S_sc its short-circuit noise, I its current, tau its 10-90 % time); StrongARM: input-
            referred noise over its integration window, divided by div - divb's slope. White:
            S_x = 2 sigma^2 / f_ref; flicker: S_x = sum (tau / I)^2 S_fl.
Loop: x_out = (1 - H) x_ring + H x_ref, with S_x = S_y / (2 pi f)^2 for the ring and the DACs;
  rj = sqrt( integral over 10 kHz .. 150 MHz of S_x,out df ).

loop_transfer (agreed form with benches/model.py), one of:
  callable f -> complex H(f)   reference-to-output timing transfer of the closed loop, H(0) = 1;
  dict {"f": [...], "H": [complex ...]}   the same, sampled (interpolated in log f, real and
            imaginary parts), covering 10 kHz .. 150 MHz;
  dict {"k_bb": 1/s, "p_step": s, "ki": units/cycle, "u_step": s, "latency": cycles}
            the linearised bang-bang loop below (bb_loop_transfer);
  None      the same with the architecture's figures (DEFAULT_LOOP), said so in the output.
Linearised bang-bang loop per reference cycle (z = exp(j 2 pi f / f_ref)):
  G(z) = z^-L K_bb (p_step/2 + u_step ki / (z - 1)) / (z - 1),  H = G / (1 + G),  1 - H = 1 / (1 + G).

Call (benches/model.py, once a corner, about 1.5 min at N = 8, one ngspice at a time):
  estimate(run_dir, header, netlist, vdd, nmul, loop_transfer=None, codes=None) -> dict
  rj_ps, sources {ring, dacs, bbpd_refbuf, divider: share, rms_ps}, loop (which transfer was used),
  spectra (for benches/plot_jitter.py); codes = (rng, band, therm) at lock, else found by a DC search.
  Raises JitterError with the reason when a run fails or a result is missing.
Standalone: python3 model/jitter_budget.py --ring-only RUN_DIR [--nmul N]   (environment as signoff's:
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD) prints the ring's own random jitter;
            python3 model/jitter_budget.py --budget RUN_DIR [--nmul N] the whole budget.
"""
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "jitter")
F_REF = 300e6
F_LO, F_HI = 10e3, 150e6
NKICK = 50                  # kicks, 10 a node
KICK_GAP = 2.0              # periods between kicks (a kick settles within one; 2.5 gave the same ISF, tt)
NBIAS = 40                  # bias points a cycle
KICK_TMAX = 2e-12           # kick transient's maximum step (1 ps: the same ISF within 0.3 %, ap and an within 0.05 %, tt)
MIN_KICKS = 20
KICK_SPAN = 3e-12           # s, a kick's pulse either side of its centre
PARTS = r"_(1overf|corl|id|ig[a-z]*|r[dgs]|thermal|flicker|shot)$"   # a device's noise parts
SPICE_TIMEOUT = 400         # s, one ngspice run
DEFAULT_LOOP = {"k_bb": math.sqrt(2 / math.pi) / 1.1e-12, "p_step": 1e-12, "ki": 1 / 64,
                "u_step": 3.3e-12, "latency": 0.5}
LOOP_NOTE = ("architecture.md's loop: sigma 1.1 ps at the BBPD (dither), prop_s 1 ps/cycle, "
             "Ki 1/64 u/cycle, u 3.3 ps/cycle, latency 0.5 cycle")


class JitterError(Exception):
    pass


# ---------------------------------------------------------------- measurements (pure numpy)
def crossings(t, v, level, rising=True):
    """Level crossings, each found on the cubic through the two samples around it and their
    neighbours (a straight line between 1 ps samples misplaces an edge by tens of fs)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise JitterError("waveform empty, ragged or not finite")
    a, b = v[:-1], v[1:]
    i = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    x = t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])
    ok = (i >= 1) & (i + 2 < t.size)
    k = i[ok]
    if k.size:
        tt = np.stack([t[k - 1], t[k], t[k + 1], t[k + 2]])
        vv = np.stack([v[k - 1], v[k], v[k + 1], v[k + 2]]) - level

        def cubic(x):
            out = np.zeros_like(x)
            for m in range(4):
                w = np.ones_like(x)
                for n in range(4):
                    if n != m:
                        w *= (x - tt[n]) / (tt[m] - tt[n])
                out += w * vv[m]
            return out
        lo, hi = t[k].copy(), t[k + 1].copy()
        flo = cubic(lo)
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            fm = cubic(mid)
            same = np.sign(fm) == np.sign(flo)
            lo, flo = np.where(same, mid, lo), np.where(same, fm, flo)
            hi = np.where(same, hi, mid)
        x[ok] = 0.5 * (lo + hi)
    return x


def node_phase(rises, falls, t):
    """A node's own phase at times t: 0 at its rising crossing, 0.5 at its falling one, linear
    between (so that nodes of unequal duty line up at both edges)."""
    r, fl, t = np.asarray(rises, float), np.asarray(falls, float), np.atleast_1d(np.asarray(t, float))
    out = np.empty(t.size)
    for i, x in enumerate(t):
        k = np.searchsorted(r, x, side="right") - 1
        if k < 0 or k + 1 >= r.size:
            raise JitterError("time %.4g s is not between two rising edges of its node" % x)
        r0, r1 = r[k], r[k + 1]
        fm = fl[(fl > r0) & (fl < r1)]
        if fm.size != 1:
            raise JitterError("%d falling edges between two rising edges at %.4g s" % (fm.size, r0))
        f = fm[0]
        out[i] = 0.5 * (x - r0) / (f - r0) if x < f else 0.5 + 0.5 * (x - f) / (r1 - f)
    return out


def isf_from_edges(edges, falls, kicks, period, settle):
    """Phase steps of the kicks from the rising edges of the kicked nodes.

    edges, falls: lists (one a node) of rising- and falling-edge times; kicks: list of (time,
    node, charge); period: a first value of T; settle: an edge within `settle` after a kick is
    left out. Every kept edge is a_node + n T + sum of the steps of the kicks before it (least
    squares). Returns per kick (node, the node's own phase (node_phase), h = step / charge [s/C]),
    T and the fit's rms residual [s]."""
    if len(kicks) < MIN_KICKS:
        raise JitterError("%d kicks: at least %d are needed" % (len(kicks), MIN_KICKS))
    kt = np.array([k[0] for k in kicks], float)
    kq = np.array([k[2] for k in kicks], float)
    if not (np.all(np.isfinite(kt)) and np.all(np.isfinite(kq))) or np.any(kq == 0):
        raise JitterError("kick times or charges not finite or zero")
    order = np.argsort(kt)
    kt, kq = kt[order], kq[order]
    knode = [kicks[i][1] for i in order]
    t_lo, t_hi = kt[0] - 3 * period, kt[-1] + settle + 2 * period
    rows, rhs, nn = [], [], len(edges)
    for j, e in enumerate(edges):
        e = np.asarray(e, float)
        if not np.all(np.isfinite(e)):
            raise JitterError("edge times not finite")
        e = e[(e > t_lo) & (e < t_hi)]
        if e.size < 3:
            raise JitterError("node %d has %d edges around the kicks" % (j, e.size))
        n = np.round((e - e[0]) / np.median(np.diff(e)))
        if np.any(np.diff(n) != 1):
            raise JitterError("node %d: edges missing or doubled (not one a period)" % j)
        for te, ne in zip(e, n):
            dk = te - kt
            if np.any((dk > -KICK_SPAN) & (dk < settle)):
                continue
            r = np.zeros(2 * nn + 1 + kt.size)
            r[j], r[nn + j], r[2 * nn] = 1.0, (-1.0) ** ne, ne
            r[2 * nn + 1:] = dk >= settle
            rows.append(r)
            rhs.append(te)
    a, b = np.array(rows), np.array(rhs)
    if a.shape[0] < a.shape[1] + 5:
        raise JitterError("too few edges (%d) for %d unknowns" % a.shape[::-1])
    cols = a[:, 2 * nn + 1:].sum(axis=0)
    if np.any(cols == 0) or np.any(cols == a.shape[0]):
        raise JitterError("a kick is not bracketed by kept edges (kicks too close or too late)")
    t0 = b[0]
    sol, *_ = np.linalg.lstsq(a, b - t0, rcond=None)
    res = (b - t0) - a @ sol
    tfit, steps = sol[2 * nn], sol[2 * nn + 1:]
    out = []
    for i in range(kt.size):
        ph = node_phase(edges[knode[i]], falls[knode[i]], kt[i])[0]
        out.append((knode[i], ph, steps[i] / kq[i]))
    return out, tfit, float(np.sqrt(np.mean(res ** 2)))


def periodic_interp(phase, value, at):
    """Linear interpolation of samples (phase in [0, 1)) on the circle."""
    p, v = np.asarray(phase, float), np.asarray(value, float)
    o = np.argsort(p)
    p, v = p[o], v[o]
    pp = np.concatenate([p[-1:] - 1.0, p, p[:1] + 1.0])
    vv = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(np.asarray(at, float) % 1.0, pp, vv)


def integrate_psd(f, s, f_lo=F_LO, f_hi=F_HI):
    """Integral of a one-sided PSD from f_lo to f_hi, each interval taken as a power law
    (exact for flat, 1/f and 1/f^2 pieces). f must cover [f_lo, f_hi]."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.size < 2 or f.shape != s.shape or not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise JitterError("PSD empty, ragged or not finite")
    if np.any(np.diff(f) <= 0) or np.any(s < 0) or np.any(f <= 0):
        raise JitterError("PSD frequencies not increasing or values negative")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise JitterError("PSD covers %.3g..%.3g Hz, not %.3g..%.3g Hz" % (f[0], f[-1], f_lo, f_hi))
    lf, ls = np.log(f), np.log(np.maximum(s, 1e-300))
    grid = np.unique(np.concatenate([[f_lo, f_hi], f[(f > f_lo) & (f < f_hi)]]))
    sg = np.exp(np.interp(np.log(grid), lf, ls))
    sg[np.interp(np.log(grid), lf, s) == 0] = 0.0
    tot = 0.0
    for a, b, sa, sb in zip(grid[:-1], grid[1:], sg[:-1], sg[1:]):
        if sa == 0 or sb == 0:
            tot += 0.5 * (sa + sb) * (b - a)
            continue
        k = math.log(sb / sa) / math.log(b / a)
        if abs(k + 1) < 1e-9:
            tot += sa * a * math.log(b / a)
        else:
            tot += sa * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return tot


def shares(var):
    """Each source's share of the total variance, largest first: [(name, share, rms)]."""
    if not var:
        raise JitterError("no sources")
    for k, v in var.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise JitterError("source %s has variance %r" % (k, v))
    tot = sum(var.values())
    if tot <= 0:
        raise JitterError("all sources are zero")
    return sorted(((k, v / tot, math.sqrt(v)) for k, v in var.items()), key=lambda r: -r[1])


def bb_loop_transfer(f, k_bb, p_step, ki, u_step, latency, f_ref=F_REF):
    """Reference-to-output timing transfer H(f) of the linearised bang-bang loop (docstring)."""
    z = np.exp(2j * np.pi * np.asarray(f, float) / f_ref)
    g = z ** (-latency) * k_bb * (p_step / 2 + u_step * ki / (z - 1)) / (z - 1)
    return g / (1 + g)


def loop_h(loop_transfer, f):
    """H(f) from any agreed form of loop_transfer; returns (H, note)."""
    f = np.asarray(f, float)
    if loop_transfer is None:
        return bb_loop_transfer(f, **DEFAULT_LOOP), "fallback loop, " + LOOP_NOTE
    if callable(loop_transfer):
        h = np.asarray(loop_transfer(f), complex)
        note = "loop transfer from the caller"
    elif isinstance(loop_transfer, dict) and "f" in loop_transfer:
        ff = np.asarray(loop_transfer["f"], float)
        hh = np.asarray(loop_transfer["H"], complex)
        if ff.shape != hh.shape or ff.size < 2 or np.any(np.diff(ff) <= 0):
            raise JitterError("loop transfer: f and H ragged or f not increasing")
        if ff[0] > F_LO * (1 + 1e-9) or ff[-1] < F_HI * (1 - 1e-9):
            raise JitterError("loop transfer covers %.3g..%.3g Hz, not %.3g..%.3g" % (ff[0], ff[-1], F_LO, F_HI))
        lf = np.log(ff)
        h = np.interp(np.log(f), lf, hh.real) + 1j * np.interp(np.log(f), lf, hh.imag)
        note = "loop transfer sampled by the caller"
    elif isinstance(loop_transfer, dict):
        want = ("k_bb", "p_step", "ki", "u_step", "latency")
        miss = [k for k in want if k not in loop_transfer]
        if miss:
            raise JitterError("loop transfer parameters missing: %s" % ", ".join(miss))
        p = {k: float(loop_transfer[k]) for k in want}
        h = bb_loop_transfer(f, **p)
        note = "linearised bang-bang loop with the caller's K_bb %.3g/s, p %.3g ps, Ki %.4g, u %.3g ps, L %.2g" % (
            p["k_bb"], p["p_step"] * 1e12, p["ki"], p["u_step"] * 1e12, p["latency"])
    else:
        raise JitterError("loop transfer of an unknown form: %r" % type(loop_transfer))
    if not np.all(np.isfinite(h)):
        raise JitterError("loop transfer not finite")
    return h, note


def output_variances(f, vco_y, ref_x, h):
    """Output timing variance [s^2] of each source over F_LO..F_HI: vco_y {name: S_y(f)} (ring and
    DACs, fractional frequency noise, high-passed by 1 - H), ref_x {name: S_x(f)} (reference path,
    timing noise, low-passed by H)."""
    f = np.asarray(f, float)
    out = {}
    for k, sy in vco_y.items():
        out[k] = integrate_psd(f, np.abs(1 - h) ** 2 * np.asarray(sy, float) / (2 * np.pi * f) ** 2)
    for k, sx in ref_x.items():
        out[k] = integrate_psd(f, np.abs(h) ** 2 * np.asarray(sx, float))
    return out


# ---------------------------------------------------------------- ngspice plumbing
def read_table(path):
    """wrdata output with wr_vecnames and wr_singlescale; repeated blocks (appendwrite) stacked.
    Returns (names, rows) with one list of rows a block."""
    if not os.path.isfile(path):
        raise JitterError("simulation wrote no %s" % os.path.basename(path))
    blocks, names = [], None
    with open(path) as f:
        for line in f:
            p = line.split()
            if not p:
                continue
            try:
                vals = [float(x) for x in p]
            except ValueError:
                if names is not None and names != p:
                    raise JitterError("%s: blocks with different vectors" % os.path.basename(path))
                names = p
                blocks.append([])
                continue
            if names is None or len(vals) != len(names):
                raise JitterError("%s: a row of %d values under %s names" % (
                    os.path.basename(path), len(vals), "no" if names is None else len(names)))
            if not all(math.isfinite(x) for x in vals):
                raise JitterError("%s: value not finite" % os.path.basename(path))
            blocks[-1].append(vals)
    if not blocks or any(not b for b in blocks):
        raise JitterError("%s holds no data" % os.path.basename(path))
    return names, [np.array(b) for b in blocks]


class Spice:
    def __init__(self, run_dir, header, netlist, cells, log):
        self.dir, self.header, self.netlist, self.cells, self.log = run_dir, header, netlist, cells, log
        for p in (header, netlist, os.path.join(cells, "ring.sp"), os.path.join(cells, "osc.sp")):
            if not os.path.isfile(p):
                raise JitterError("missing file %s" % p)
        os.makedirs(run_dir, exist_ok=True)
        with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n"
                    % os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.count = 0

    def run(self, deck, subs, inc=None, extra=()):
        """Copy benches/jitter/DECK.sp into the run folder with its @TOKENS@ filled, write its
        .inc of values, run ngspice, check the log. Returns the log text."""
        with open(os.path.join(DECKS, deck + ".sp")) as f:
            text = f.read()
        subs = dict(subs, HEADER=self.header, NETLIST=self.netlist, CELLS=self.cells)
        for k, v in subs.items():
            text = text.replace("@%s@" % k, str(v))
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise JitterError("%s.sp: unfilled %s" % (deck, " ".join(left)))
        with open(os.path.join(self.dir, deck + ".sp"), "w") as f:
            f.write(text)
        if inc is not None:
            with open(os.path.join(self.dir, deck + ".inc"), "w") as f:
                f.write(inc)
        for src, dst in extra:
            with open(os.path.join(DECKS, src)) as a, open(os.path.join(self.dir, dst), "w") as b:
                b.write(a.read())
        for out in (deck + ".txt",):
            p = os.path.join(self.dir, out)
            if os.path.exists(p):
                os.remove(p)
        logp = os.path.join(self.dir, deck + ".log")
        try:
            with open(logp, "w") as lf:
                r = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=self.dir, stdout=lf,
                                   stderr=subprocess.STDOUT, timeout=SPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise JitterError("ngspice on %s.sp ran over %d s" % (deck, SPICE_TIMEOUT))
        self.count += 1
        with open(logp) as lf:
            log = lf.read()
        if r.returncode != 0:
            raise JitterError("ngspice exited %d on %s.sp (see %s.log)" % (r.returncode, deck, deck))
        for bad in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
            if bad in log:
                raise JitterError("%s.log says '%s'" % (deck, bad))
        return log


# ---------------------------------------------------------------- the ring
RING_NODES = ("n1", "n2", "n3", "n4", "fb")       # columns 2..6 of ring_isf.txt: fb, n1..n4
COLS = {"fb": 1, "n1": 2, "n2": 3, "n3": 4, "n4": 5, "vn": 6, "vp": 7}


def ring_tran(sp, ictrl, period, tstop, kicks=None, steps=None, tmax=1e-12):
    """One ring_isf run. kicks: dict tk1..tk5, tper, ik, tw; steps: tsa, tsb, dictrl, distn."""
    p = {"ictrl": ictrl, "ik": 0.0, "tw": 2e-12, "tper": 1.0, "dictrl": 0.0, "distn": 0.0,
         "tsa": tstop * 2, "tsb": tstop * 3, "tsc": tstop * 4, "tkoff": tstop * 2}
    for i in range(1, 6):
        p["tk%d" % i] = tstop * 2
    p.update(kicks or {})
    p.update(steps or {})
    inc = "".join(".param %s=%.9g\n" % kv for kv in sorted(p.items()))
    sp.run("ring_isf", {"TSTOP": "%.12g" % tstop, "TMAX": "%.3g" % tmax}, inc)
    names, blocks = read_table(os.path.join(sp.dir, "ring_isf.txt"))
    a = blocks[0]
    if a.shape[1] != 8:
        raise JitterError("ring_isf.txt has %d columns, expected 8" % a.shape[1])
    if a[-1, 0] < tstop * (1 - 1e-6):
        raise JitterError("ring transient stopped at %.4g s before %.4g s" % (a[-1, 0], tstop))
    return a


def ring_period(sp, vdd, ictrl, t_guess):
    tstop = 25e-12 + 12 * t_guess
    a = ring_tran(sp, ictrl, t_guess, tstop)
    e = crossings(a[:, 0], a[:, COLS["fb"]], vdd / 2)
    e = e[e > 25e-12]
    if e.size < 6:
        raise JitterError("ring at %.3g A: %d rising edges in %.3g s" % (ictrl, e.size, tstop))
    return (e[-1] - e[2]) / (e.size - 3), a


def find_ictrl(sp, vdd, f_target, log):
    """ictrl for the ring at f_target (secant on log f against log ictrl; the ring is about linear)."""
    # first guess from the redesigned ring (about 217 uA at 4.5 GHz, tt); a ring too slow to give
    # its edges in the run is retried at twice the current, at most three times
    i0, f_pred = 217e-6 * f_target / 4.5e9, f_target
    pts = []
    for it in range(6):
        for retry in range(4):
            try:
                t, wave = ring_period(sp, vdd, i0, 1 / f_pred)
                break
            except JitterError as e:
                if retry == 3 or "rising edges" not in str(e):
                    raise
                log("  %s: retried at twice the current" % e)
                i0 *= 2
        pts.append((i0, 1 / t))
        log("  ring at ictrl %.3f uA: %.4f GHz" % (i0 * 1e6, 1e-9 / t))
        if abs(1 / t / f_target - 1) < 2e-3:
            return i0, t, wave
        if len(pts) >= 2 and pts[-1][1] != pts[-2][1] and pts[-1][0] != pts[-2][0]:
            (ia, fa), (ib, fb) = pts[-2], pts[-1]
            k = math.log(fb / fa) / math.log(ib / ia)
            if not 0.2 < k < 5:
                k = 1.0
        else:
            k = 1.0
        i0 = pts[-1][0] * (f_target / pts[-1][1]) ** (1 / k)
        f_pred = f_target
    raise JitterError("ring: no ictrl gives %.4g GHz within 6 runs" % (f_target * 1e-9))


def ring_isf(sp, vdd, ictrl, period, wave, log):
    """The kick transient: release, base (bias points), kicks, then two bias steps (sensitivities).
    wave: the period run at this ictrl, identical up to the first kick, places the kicks."""
    T = period
    t_rel = 25e-12
    t_base = t_rel + 4 * T
    tw = 2e-12
    nk = NKICK // 5
    per_round = math.ceil(5 * KICK_GAP)         # whole periods a round of five kicks
    tper = per_round * T + T / nk               # a node's kicks: one a round, 1/nk later in phase
    tkick = t_base + 6 * T
    kicks = {"tper": tper, "tw": tw}
    for j, n in enumerate(RING_NODES):          # node j in slot j, at its phase j/NKICK
        r = crossings(wave[:, 0], wave[:, COLS[n]], vdd / 2)
        r = r[r > t_rel + 2 * T]
        if r.size < 3:
            raise JitterError("period run: node %s has %d rising edges" % (n, r.size))
        slot = tkick + j * (per_round / 5) * T - (j / NKICK) * T
        kicks["tk%d" % (j + 1)] = r[-1] + math.ceil((slot - r[-1]) / T) * T + (j / NKICK) * T - 1e-12 - tw / 2
    q_target = 0.6e-12 * ictrl / 2              # about 0.6 ps of step where h is 1/(ictrl/2)
    kicks["ik"] = q_target / (tw + 1e-12)
    q = q_target
    kl = []
    for j in range(5):
        for i in range(nk):
            kl.append((kicks["tk%d" % (j + 1)] + i * tper + 1e-12 + tw / 2, j, q))
    t_last = max(k[0] for k in kl)
    tkoff = t_last + 0.5 * T
    tsa = t_last + 2.5 * T
    tsb = tsa + 10 * T
    tsc = tsb + 10 * T
    tstop = tsc
    steps = {"tkoff": tkoff, "tsa": tsa, "tsb": tsb, "tsc": tstop * 2, "dictrl": 0.05 * ictrl,
             "distn": 0.05 * ictrl / 2}
    log("  kick transient: %d kicks of %.2f aC, %.1f ns" % (NKICK, q * 1e18, tstop * 1e9))
    a = ring_tran(sp, ictrl, T, tstop, kicks, steps, KICK_TMAX)
    t = a[:, 0]
    edges = {n: crossings(t, a[:, COLS[n]], vdd / 2) for n in RING_NODES}
    falls = {n: crossings(t, a[:, COLS[n]], vdd / 2, rising=False) for n in RING_NODES}
    cut = [e[e < tsa - 0.2 * T] for e in (edges[n] for n in RING_NODES)]
    res, tfit, rms = isf_from_edges(cut, [falls[n] for n in RING_NODES], kl, T, 1.0 * T)
    fe = edges["fb"]

    def seg(t0, t1):
        e = fe[(fe > t0) & (fe < t1)]
        if e.size < 4:
            raise JitterError("bias step window %.3g..%.3g s has %d edges" % (t0, t1, e.size))
        m = (t >= e[0]) & (t <= e[-1])
        per = (e[-1] - e[0]) / (e.size - 1)
        tt = t[m]
        vn = np.trapezoid(a[m, COLS["vn"]], tt) / (tt[-1] - tt[0])
        vp = np.trapezoid(a[m, COLS["vp"]], tt) / (tt[-1] - tt[0])
        return per, vn, vp
    b0 = seg(t_base - 0.5 * T, tkick - 0.5 * T)
    ba = seg(tsa + 3 * T, tsb)
    bb = seg(tsb + 3 * T, tsc)
    m = np.array([[ba[2] - b0[2], ba[1] - b0[1]], [bb[2] - b0[2], bb[1] - b0[1]]])
    y = np.array([b0[0] / ba[0] - 1, b0[0] / bb[0] - 1])
    if abs(np.linalg.det(m)) < 1e-12:
        raise JitterError("bias steps moved the gate lines too little (%s)" % m.tolist())
    ap, an = np.linalg.solve(m, y)
    log("  kicks: T %.2f ps, fit residual %.1f fs, bias steps: ap %.3g /V, an %.3g /V" % (
        tfit * 1e12, rms * 1e15, ap, an))
    # bias points: one period of the base segment, from a rising fb edge, on the period run (1 ps
    # steps, as the kick transient had before its 2 ps: the frozen points move with a tenth of a mV)
    tw_ = wave[:, 0]
    ew = {n: crossings(tw_, wave[:, COLS[n]], vdd / 2) for n in RING_NODES}
    fw = {n: crossings(tw_, wave[:, COLS[n]], vdd / 2, rising=False) for n in RING_NODES}
    e0 = ew["fb"][ew["fb"] > t_base][0]
    th = np.arange(NBIAS) / NBIAS
    tb = e0 + th * T
    pts = {n: np.interp(tb, tw_, wave[:, COLS[n]]) for n in ("fb", "n1", "n2", "n3", "n4", "vn", "vp")}
    phase = {n: node_phase(ew[n], fw[n], tb) for n in RING_NODES}
    return {"kicks": res, "T": tfit, "rms": rms, "ap": ap, "an": an, "points": pts, "theta": th,
            "phase": phase, "q": q}


def frozen_noise(sp, pts, flo=1e4, fhi=1e8):
    """Per device of the five stages at each bias point: white and flicker PSD [A^2/Hz] of its
    short-circuit current into its stage's output, flicker at flo and its slope to fhi."""
    inc = [".control"]
    for key, name in (("fb", "p_fb"), ("n1", "p_n1"), ("n2", "p_n2"), ("n3", "p_n3"), ("n4", "p_n4"),
                      ("vn", "p_gn"), ("vp", "p_gp")):
        inc.append("let %s = vector(%d)" % (name, len(pts[key])))
        inc += ["let %s[%d] = %.6g" % (name, i, v) for i, v in enumerate(pts[key])]
    inc.append(".endc")
    path = os.path.join(sp.dir, "ring_frozen.txt")
    if os.path.exists(path):
        os.remove(path)
    sp.run("ring_frozen", {"FLO": "%g" % flo, "FHI": "%g" % fhi}, "\n".join(inc) + "\n")
    names, blocks = read_table(path)
    return parse_frozen(names, blocks, len(pts["fb"]), flo, fhi), flo


def parse_frozen(names, blocks, npt, flo, fhi):
    """Per stage device: white and flicker PSD [A^2/Hz] at each bias point (rows: flo, fhi)."""
    if len(blocks) != npt:
        raise JitterError("ring_frozen.txt holds %d of %d bias points" % (len(blocks), npt))
    dev = {}
    for i, nm in enumerate(names):
        m = re.match(r"^onoise_n\.x([1-5])\.([a-z0-9_]+?)(_1overf)?$", nm)
        if m and not re.search(PARTS, m.group(2)):
            dev.setdefault((int(m.group(1)), m.group(2)), {})["fl" if m.group(3) else "tot"] = i
    if not dev:
        raise JitterError("ring_frozen.txt names no stage device (%s ...)" % " ".join(names[:4]))
    out = {}
    for key, c in dev.items():
        if "tot" not in c or "fl" not in c:
            raise JitterError("device %s: total or flicker noise missing" % (key,))
        if any(b.shape[0] != 2 for b in blocks):
            raise JitterError("ring_frozen.txt: a bias point without its two frequencies")
        tot = np.array([[b[0, c["tot"]], b[1, c["tot"]]] for b in blocks]) ** 2
        fl = np.array([[b[0, c["fl"]], b[1, c["fl"]]] for b in blocks]) ** 2
        th = np.maximum(tot[:, 1] - fl[:, 1], 0.0)
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = np.where((fl[:, 0] > 0) & (fl[:, 1] > 0), np.log(fl[:, 0] / fl[:, 1]) / math.log(fhi / flo), 1.0)
        out[key] = {"th": th, "fl": fl[:, 0], "gamma": slope}
    return out


def ring_syy(isf, noise, flo, f):
    """Fractional frequency noise S_y(f) of the ring's stages: per device white and flicker parts."""
    th = isf["theta"]
    ph = np.array([k[1] for k in isf["kicks"]])
    hv = np.array([k[2] for k in isf["kicks"]])
    per = {}
    for (stage, name), d in noise.items():
        node = RING_NODES[stage - 1]
        h = periodic_interp(ph, hv, isf["phase"][node])
        w = float(np.mean(h ** 2 * d["th"]))
        g = float(np.median(d["gamma"][d["fl"] > 0.01 * d["fl"].max()])) if d["fl"].max() > 0 else 1.0
        a = float(np.mean(np.abs(h) * np.sqrt(d["fl"])))
        per[(stage, name)] = (w, a * a, g)
    f = np.asarray(f, float)
    tot = np.zeros_like(f)
    for w, a2, g in per.values():
        tot += w + a2 * (flo / f) ** g
    return tot, per


def group_noise(names, a):
    """PSD [unit^2/Hz] of each instance from a noise table: the devices' totals (onoise_<d>.<inst>.<dev>;
    a name with a further _part is one of a device's parts and is not added again)."""
    groups = {}
    for i, nm in enumerate(names):
        m = re.match(r"^onoise_[a-z]\.(x[a-z0-9]+)\.([a-z0-9]+)$", nm)
        if m:
            groups[m.group(1)] = groups.get(m.group(1), 0) + a[:, i] ** 2
    if not groups:
        raise JitterError("noise table names no device")
    return groups


def noise_y(sp, deck, params, flo, fhi, extra=()):
    """bias_noise / dac_noise: fractional frequency noise spectrum per instance group."""
    inc = "".join(".param %s=%.9g\n" % kv for kv in sorted(params.items()))
    log = sp.run(deck, {"FLO": "%g" % flo, "FHI": "%g" % fhi}, inc, extra)
    names, blocks = read_table(os.path.join(sp.dir, deck + ".txt"))
    a = blocks[0]
    f = a[:, 0]
    groups = group_noise(names, a)
    return f, groups, log

# ---------------------------------------------------------------- the DACs
CODE_SRC = (["rng1", "rng0"] + ["b%d" % b for b in range(7, -1, -1)] + ["t%d" % j for j in range(14, -1, -1)])


def code_volts(rng, band, therm, vdd):
    bits = {"rng1": rng >> 1 & 1, "rng0": rng & 1}
    bits.update({"b%d" % b: band >> b & 1 for b in range(8)})
    bits.update({"t%d" % j: int(j < therm) for j in range(15)})
    return {k: vdd * bits[k] for k in CODE_SRC}


def rc_inc(sp):
    """dac_rc.inc: the rcdac at mid-code when the netlist has it, else nothing."""
    with open(sp.netlist) as f:
        has = re.search(r"^\.subckt\s+rcdac\b", f.read(), re.M | re.I) is not None
    if has:
        return [("dac_rc.inc", "dac_rc.inc")]
    with open(os.path.join(sp.dir, "dac_rc.inc"), "w") as f:
        f.write("* no rcdac in this netlist\n")
    return []


def dac_ictrl(sp, vdd, codes):
    """ictrl of the DAC chain at each (rng, band, therm)."""
    inc = [".control"]
    vals = [code_volts(r, b, k, vdd) for r, b, k in codes]
    for name in CODE_SRC:
        inc.append("let c_%s = vector(%d)" % (name, len(codes)))
        inc += ["let c_%s[%d] = %.6g" % (name, i, v[name]) for i, v in enumerate(vals)]
    inc.append(".endc")
    log = sp.run("dac_op", {}, "\n".join(inc) + "\n", rc_inc(sp))
    got = [float(x) for x in re.findall(r"^i\(vim\)\s*=\s*(\S+)", log, re.M)]
    if len(got) != len(codes) or not all(math.isfinite(x) and x > 0 for x in got):
        raise JitterError("dac_op: %d of %d operating points, ictrl %s" % (len(got), len(codes), got))
    return got


def find_codes(sp, vdd, target, log):
    """Codes near the landing of the band search (architecture.md): the highest range whose
    mid band stays below target, then the band whose current at thermometer 8 is nearest it."""
    pts = [(r, b, 8) for r in range(4) for b in (0, 128, 255)]
    i = dac_ictrl(sp, vdd, pts)
    cur = {p: v for p, v in zip(pts, i)}
    rng = max([r for r in range(4) if cur[(r, 128, 8)] <= target] or [0])
    lo, mid, hi = cur[(rng, 0, 8)], cur[(rng, 128, 8)], cur[(rng, 255, 8)]
    if not lo <= target <= hi:
        raise JitterError("ictrl %.3g uA is outside the DACs' range %d (%.3g..%.3g uA)" % (
            target * 1e6, rng, lo * 1e6, hi * 1e6))
    band = int(round(np.interp(target, [lo, mid, hi], [0, 128, 255])))
    log("  DAC codes: range %d, band %d, thermometer 8 (ictrl %.2f uA wanted)" % (rng, band, target * 1e6))
    return rng, band, 8


def dac_noise(sp, vdd, codes, ap, an):
    rng, band, therm = codes
    prm = {"r1": rng >> 1 & 1, "r0": rng & 1, "therm": therm, "ps": 0, "ap": ap, "an": an}
    prm.update({"b%d" % b: band >> b & 1 for b in range(8)})
    f, groups, log = noise_y(sp, "dac_noise", prm, F_LO, F_HI, rc_inc(sp))
    m = re.search(r"^i\(vim\)\s*=\s*(\S+)", log, re.M)
    if not m:
        raise JitterError("dac_noise.log holds no ictrl")
    return f, groups, float(m.group(1))

# ---------------------------------------------------------------- the reference path
REF_COLS = ("ref_in", "y", "ref_clk", "fb", "ck0", "ya0", "a0", "o0", "ck1", "ya1", "a1", "o1", "ck2",
            "ya2", "a2", "o2", "nb1", "div", "divb", "xn", "xp", "sa_n", "sa_p", "tail")
DIV_PATH = ("ck0", "ya0", "a0", "o0", "ck1", "ya1", "a1", "o1", "ck2", "ya2", "a2", "o2", "nb1", "div")
SA_POINTS = 8


def transition(t, v, tc, vdd):
    """10-90 % duration of the edge of v that crosses vdd/2 at tc."""
    i = int(np.searchsorted(t, tc))
    rising = v[min(i, v.size - 1)] > v[max(i - 2, 0)]
    lo, hi = (0.1 * vdd, 0.9 * vdd)
    j0 = i
    while j0 > 0 and (v[j0] > lo if rising else v[j0] < hi):
        j0 -= 1
    j1 = i
    while j1 < v.size - 1 and (v[j1] < hi if rising else v[j1] > lo):
        j1 += 1
    return t[j1] - t[j0]


def ref_points(t, w, vdd, nmul, fref=F_REF):
    """Frozen points of the reference path: (label, node index k of meter/select, time, tau)."""
    col = {n: w[:, i + 1] for i, n in enumerate(REF_COLS)}
    pts = []
    rc = crossings(t, col["ref_clk"], vdd / 2)
    rc = rc[rc > t[-1] - 1.6 / fref]
    if rc.size < 1:
        raise JitterError("ref_tran: no ref_clk rising edge in its last cycle")
    tr = rc[0]
    yf = crossings(t, col["y"], vdd / 2, rising=False)
    yf = yf[(yf < tr) & (yf > tr - 0.5 / fref)]
    if yf.size < 1:
        raise JitterError("ref_tran: refbuf's inner node does not fall before ref_clk rises")
    pts.append(("refbuf", 1, yf[-1], transition(t, col["y"], yf[-1], vdd)))
    pts.append(("refbuf", 2, tr, transition(t, col["ref_clk"], tr, vdd)))
    dr = crossings(t, col["div"], vdd / 2)
    dr = dr[dr > t[-1] - 1.6 / fref]
    if dr.size < 1:
        raise JitterError("ref_tran: no div rising edge in its last reference cycle")
    tn = dr[0]
    chain = [("divider", 16, tn, transition(t, col["div"], tn, vdd))]
    tvco = 1 / (nmul * fref)
    for k in range(len(DIV_PATH) - 2, -1, -1):
        v = col[DIV_PATH[k]]
        c = np.sort(np.concatenate([crossings(t, v, vdd / 2), crossings(t, v, vdd / 2, rising=False)]))
        c = c[c < tn]
        if c.size and tn - c[-1] < 0.6 * tvco:
            tn = c[-1]
            chain.append(("divider", 3 + k, tn, transition(t, v, tn, vdd)))
    if len(chain) < 6:
        raise JitterError("ref_tran: the div edge's path found only %d nodes" % len(chain))
    pts += chain[::-1]
    sn = np.minimum(col["sa_n"], col["sa_p"])          # the balanced StrongARM resolves either way
    after = t > tr
    if not np.any(sn[after] < vdd / 2):
        raise JitterError("ref_tran: the balanced StrongARM never resolves after ref_clk rises")
    te = t[after][np.nonzero(sn[after] < vdd / 2)[0][0]]
    for i in range(SA_POINTS):
        pts.append(("bbpd", 21, tr + (i + 0.5) * (te - tr) / SA_POINTS, (te - tr) / SA_POINTS))
    slope = np.interp(dr[0], t, np.gradient(col["div"], t)) - np.interp(dr[0], t, np.gradient(col["divb"], t))
    return pts, slope


def ref_path(sp, vdd, nmul, log, flo=1e4, fhi=1e8):
    """Timing noise of the reference path per reference edge: {source: (sigma^2 white [s^2],
    flicker S_x at flo [s^2/Hz], slope)}."""
    p = nmul - 8
    prm = {"fref": F_REF, "fvco": nmul * F_REF, "tref": 0.4e-9, "tfb": 0.3e-9, "trst": 0.25e-9,
           "p2": p >> 2 & 1, "p1": p >> 1 & 1, "p0": p & 1, "vcm": vdd / 2}
    tstop = 0.4e-9 + 2.2 / F_REF
    sp.run("ref_tran", {"TSTOP": "%.12g" % tstop}, "".join(".param %s=%.9g\n" % kv for kv in sorted(prm.items())))
    names, blocks = read_table(os.path.join(sp.dir, "ref_tran.txt"))
    w = blocks[0]
    if w.shape[1] != len(REF_COLS) + 1:
        raise JitterError("ref_tran.txt has %d columns, expected %d" % (w.shape[1], len(REF_COLS) + 1))
    if w[-1, 0] < tstop * (1 - 1e-6):
        raise JitterError("ref_tran stopped at %.4g s before %.4g s" % (w[-1, 0], tstop))
    t = w[:, 0]
    pts, slope = ref_points(t, w, vdd, nmul)
    col = {n: w[:, i + 1] for i, n in enumerate(REF_COLS)}
    decks = {"refbuf": ("refbuf_frozen", {"vrefsrc": "ref_in", "vh1": "y", "vh2": "ref_clk"}, (1, 2)),
             "divider": ("div_frozen", dict([("vfb", "fb")] + [("vh%d" % (3 + k), n) for k, n in enumerate(DIV_PATH)]),
                         tuple(range(3, 17))),
             "bbpd": ("sa_frozen", {"vclk": "ref_clk", "vh17": "xn", "vh18": "xp", "vh19": "sa_n", "vh20": "sa_p"},
                      (17, 18, 19, 20))}
    names_all, blocks_all, cur_all, pts_all = None, [], [], []
    for label, (deck, hold, meters) in decks.items():
        mine = [q for q in pts if q[0] == label]
        vec = {k: [] for k in hold}
        if label == "divider":
            vec.update({"vp2": [], "vp1": [], "vp0": []})
        if label == "bbpd":
            vec.update({"vinp": [], "vinn": []})
        sel = (21,) if label == "bbpd" else meters
        vec.update({"vs%d" % m: [] for m in sel})
        for _, k, tp, tau in mine:
            for src, node in hold.items():
                vec[src].append(float(np.interp(tp, t, col[node])))
            if label == "divider":
                for b, src in ((2, "vp2"), (1, "vp1"), (0, "vp0")):
                    vec[src].append(vdd * (p >> b & 1))
            if label == "bbpd":
                vec["vinp"].append(vdd / 2)
                vec["vinn"].append(vdd / 2)
            for m in sel:
                vec["vs%d" % m].append(1.0 if m == k else 0.0)
        inc = [".control"]
        for name, v in vec.items():
            inc.append("let p_%s = vector(%d)" % (name, len(v)))
            inc += ["let p_%s[%d] = %.6g" % (name, i, x) for i, x in enumerate(v)]
        inc.append(".endc")
        path = os.path.join(sp.dir, deck + ".txt")
        if os.path.exists(path):
            os.remove(path)
        text = sp.run(deck, {"FLO": "%g" % flo, "FHI": "%g" % fhi}, "\n".join(inc) + "\n")
        cur = {m: [float(x) for x in re.findall(r"^i\(vm%d\)\s*=\s*(\S+)" % m, text, re.M)] for m in meters}
        if any(len(c) != len(mine) for c in cur.values()):
            raise JitterError("%s: %s of %d operating points" % (deck, [len(c) for c in cur.values()], len(mine)))
        names, blocks = read_table(path)
        if len(blocks) != len(mine):
            raise JitterError("%s.txt holds %d of %d points" % (deck, len(blocks), len(mine)))
        for i, q in enumerate(mine):
            pts_all.append(q)
            blocks_all.append((names, blocks[i]))
            cur_all.append(abs(cur[q[1]][i]) if q[1] in cur else 0.0)
    return ref_combine(blocks_all, pts_all, cur_all, slope, flo, fhi)


def ref_combine(blocks, pts, cur, slope, flo, fhi):
    """blocks: per point (vector names, rows at flo and fhi); cur: the node's current at its crossing."""
    if len(blocks) != len(pts) or len(cur) != len(pts):
        raise JitterError("reference path: %d points, %d noise blocks, %d currents" % (len(pts), len(blocks), len(cur)))
    out = {"refbuf": [0.0, 0.0], "divider": [0.0, 0.0]}
    sa_w, sa_f, sa_g = 0.0, 0.0, 0.0
    for (label, k, tp, tau), (names, b), i_node in zip(pts, blocks, cur):
        try:
            io, ii = names.index("onoise_spectrum"), names.index("inoise_spectrum")
        except ValueError:
            raise JitterError("a frozen point lacks onoise_spectrum or inoise_spectrum")
        fl_cols = [i for i, n in enumerate(names) if n.endswith("_1overf")]
        if b.shape[0] != 2:
            raise JitterError("ref_frozen.txt: a point without its two frequencies")
        tot_lo, tot_hi = b[0, io] ** 2, b[1, io] ** 2
        fl_lo = float(np.sum(b[0, fl_cols] ** 2))
        fl_hi = float(np.sum(b[1, fl_cols] ** 2))
        white = max(tot_hi - fl_hi, 0.0)
        flick = max(min(fl_lo, tot_lo), 0.0)
        if label == "bbpd":
            g = b[1, io] / b[1, ii] if b[1, ii] > 0 else 0.0
            sa_w += white / 2 * tau
            sa_f += math.sqrt(flick) * tau
            sa_g += g * tau
            continue
        if not i_node > 0:
            raise JitterError("ref path node %d carries no current at its crossing" % k)
        out[label][0] += white * tau / (2 * i_node ** 2)
        out[label][1] += flick * (tau / i_node) ** 2
    if not sa_g > 0 or not abs(slope) > 0:
        raise JitterError("StrongARM: no gain from its input (%g) or no div slope (%g)" % (sa_g, slope))
    sv2 = sa_w / sa_g ** 2
    res = {"refbuf": tuple(out["refbuf"]), "divider": tuple(out["divider"]),
           "bbpd": (sv2 / slope ** 2, (sa_f / sa_g) ** 2 / slope ** 2)}
    return res, flo


def estimate(run_dir, header, netlist, vdd, nmul, loop_transfer=None, codes=None, cells=None, log=print):
    """rj_ps (an ESTIMATE) and each source's share at N x 300 MHz; see the module's docstring."""
    cells = cells or os.path.join(ROOT, "cells")
    if not 8 <= int(nmul) <= 15:
        raise JitterError("N = %r is outside 8..15" % nmul)
    nmul = int(nmul)
    sp = Spice(run_dir, header, netlist, cells, log)
    f0 = nmul * F_REF
    log("jitter budget at %.2f GHz (N = %d): an ESTIMATE" % (f0 * 1e-9, nmul))
    ictrl, T, wave = find_ictrl(sp, vdd, f0, log)
    isf = ring_isf(sp, vdd, ictrl, T, wave, log)
    noise, flo = frozen_noise(sp, isf["points"])
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 121)
    s_stages, per = ring_syy(isf, noise, flo, f)
    if codes is None:
        codes = find_codes(sp, vdd, ictrl, log)
    fd, groups, i_dac = dac_noise(sp, vdd, codes, isf["ap"], isf["an"])
    if abs(i_dac / ictrl - 1) > 0.05:
        raise JitterError("DACs at codes %s give %.3g uA, the ring needs %.3g uA" % (codes, i_dac * 1e6, ictrl * 1e6))
    on = lambda a: np.exp(np.interp(np.log(f), np.log(fd), np.log(a + 1e-300)))
    s_rb = on(groups.get("xrb", np.zeros_like(fd)))
    s_dac = on(sum(v for k, v in groups.items() if k != "xrb"))
    ref, flo_r = ref_path(sp, vdd, nmul, log)
    sx = {}
    for k, (w, fl) in ref.items():
        sx[k] = 2 * w / F_REF + fl * (flo_r / f)
    h, note = loop_h(loop_transfer, f)
    var = output_variances(f, {"ring": s_stages + s_rb, "dacs": s_dac},
                           {"bbpd_refbuf": sx["bbpd"] + sx["refbuf"], "divider": sx["divider"]}, h)
    sh = shares(var)
    rj = math.sqrt(sum(var.values()))
    res = {"rj_ps": rj * 1e12, "nmul": nmul, "f0_ghz": f0 * 1e-9, "ictrl_ua": ictrl * 1e6, "codes": list(codes),
           "loop": note, "sources": {k: {"share": x, "rms_ps": r * 1e12} for k, x, r in sh},
           "ring_cycle_jitter_fs": math.sqrt(sum(w for w, a2, g in per.values()) * T / 2) * 1e15,
           "ref_edge_rms_fs": {k: math.sqrt(w) * 1e15 for k, (w, fl) in ref.items()},
           "kick_fit_rms_fs": isf["rms"] * 1e15, "spice_runs": sp.count,
           "spectra": {"f": f.tolist(), "H": [[z.real, z.imag] for z in h],
                       "ring_y": (s_stages + s_rb).tolist(), "dacs_y": s_dac.tolist(),
                       "bbpd_refbuf_x": (sx["bbpd"] + sx["refbuf"]).tolist(), "divider_x": sx["divider"].tolist()}}
    log("rj_ps = %.3f   (ESTIMATE, 10 kHz..150 MHz, %s)" % (res["rj_ps"], note))
    for k, x, r in sh:
        log("  %-12s %5.1f %%  %.3f ps rms" % (k, 100 * x, r * 1e12))
    with open(os.path.join(run_dir, "jitter_budget.json"), "w") as fo:
        json.dump(res, fo, indent=1)
    return res


def ring_only(run_dir, header, netlist, vdd, nmul, cells=None, log=print):
    """The ring's own random jitter at N x 300 MHz (no loop): per-cycle jitter, phase noise."""
    cells = cells or os.path.join(ROOT, "cells")
    sp = Spice(run_dir, header, netlist, cells, log)
    f0 = nmul * F_REF
    log("ring at %.2f GHz (N = %d): an ESTIMATE" % (f0 * 1e-9, nmul))
    ictrl, T, wave = find_ictrl(sp, vdd, f0, log)
    isf = ring_isf(sp, vdd, ictrl, T, wave, log)
    noise, flo = frozen_noise(sp, isf["points"])
    fgrid = np.logspace(math.log10(F_LO), math.log10(F_HI), 61)
    s_ring, per = ring_syy(isf, noise, flo, fgrid)
    fb, groups, _ = noise_y(sp, "bias_noise", {"ictrl": ictrl, "ap": isf["ap"], "an": isf["an"]},
                            F_LO, F_HI)
    s_rb = np.exp(np.interp(np.log(fgrid), np.log(fb), np.log(groups.get("xrb", np.zeros_like(fb)) + 1e-300)))
    res = summarise_ring(f0, isf, per, s_ring, s_rb, fgrid, flo)
    h, note = loop_h(None, fgrid)
    var = output_variances(fgrid, {"ring": s_ring + s_rb}, {}, h)
    res["rj_ring_fallback_loop_ps"] = math.sqrt(var["ring"]) * 1e12
    res["loop_note"] = note
    res["ictrl_ua"] = ictrl * 1e6
    res["spice_runs"] = sp.count
    res["spectra"] = {"f": fgrid.tolist(), "ring_stages_y": s_ring.tolist(), "ringbias_y": s_rb.tolist()}
    res["isf"] = [list(k) for k in isf["kicks"]]
    return res, isf, per, fgrid, s_ring, s_rb


def summarise_ring(f0, isf, per, s_ring, s_rb, fgrid, flo):
    T = 1 / f0
    white = sum(w for w, a2, g in per.values())
    sig_c = math.sqrt(white * T / 2)
    s_tot = s_ring + s_rb
    l1 = lambda s: 10 * math.log10((f0 / 1e6) ** 2 * float(np.exp(np.interp(math.log(1e6), np.log(fgrid), np.log(s)))) / 2)
    by_dev = {}
    for (stage, name), (w, a2, g) in per.items():
        k = name
        by_dev[k] = by_dev.get(k, 0.0) + w + a2 * (flo / 1e6) ** g
    y1 = float(np.exp(np.interp(math.log(1e6), np.log(fgrid), np.log(s_rb))))
    by_dev["ringbias"] = y1
    tot1 = sum(by_dev.values())
    return {"f0_ghz": f0 * 1e-9, "period_ps": isf["T"] * 1e12, "cycle_jitter_fs": sig_c * 1e15,
            "pn_1mhz_dbc": l1(s_tot), "pn_1mhz_stages_dbc": l1(s_ring), "pn_1mhz_white_dbc":
            10 * math.log10((f0 / 1e6) ** 2 * white / 2),
            "kick_fit_rms_fs": isf["rms"] * 1e15, "ap_per_v": isf["ap"], "an_per_v": isf["an"],
            "share_1mhz": {k: v / tot1 for k, v in sorted(by_dev.items(), key=lambda kv: -kv[1])}}


def _env_main(argv):
    import argparse
    ap = argparse.ArgumentParser(description="saatick random-jitter estimate")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--ring-only", metavar="RUN_DIR")
    g.add_argument("--budget", metavar="RUN_DIR")
    ap.add_argument("--nmul", type=int, default=15)
    a = ap.parse_args(argv)
    try:
        hdr, net = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print("# FAIL: environment as signoff's needed (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD): %s" % e)
        return 1
    if not 8 <= a.nmul <= 15:
        print("# FAIL: N = %d is outside 8..15" % a.nmul)
        return 1
    if a.budget:
        try:
            res = estimate(os.path.abspath(a.budget), os.path.abspath(hdr), os.path.abspath(net), vdd, a.nmul)
        except JitterError as e:
            print("# FAIL: %s" % e)
            return 1
        print("rj_ps = %.4g" % res["rj_ps"])
        for k, v in res["sources"].items():
            print("share_%s = %.3f" % (k, v["share"]))
            print("rj_%s_ps = %.4g" % (k, v["rms_ps"]))
        return 0
    try:
        res = ring_only(os.path.abspath(a.ring_only), os.path.abspath(hdr), os.path.abspath(net), vdd, a.nmul)[0]
    except JitterError as e:
        print("# FAIL: %s" % e)
        return 1
    print("# ring random jitter, ESTIMATE (free-running ring, no loop), corner %s, N = %d"
          % (os.environ.get("SIGNOFF_CORNER", "?"), a.nmul))
    for k in ("f0_ghz", "period_ps", "ictrl_ua", "cycle_jitter_fs", "pn_1mhz_dbc", "pn_1mhz_stages_dbc",
              "pn_1mhz_white_dbc", "rj_ring_fallback_loop_ps", "kick_fit_rms_fs", "ap_per_v", "an_per_v", "spice_runs"):
        print("%s = %.4g" % (k, res[k]))
    for k, v in res["share_1mhz"].items():
        if v >= 0.005:
            print("share_1mhz_%s = %.3f" % (k, v))
    print("# rj_ring_fallback_loop_ps: the ring alone through the %s" % res["loop_note"])
    with open(os.path.join(os.path.abspath(a.ring_only), "ring_only.json"), "w") as f:
        json.dump(res, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(_env_main(sys.argv[1:]))
