#!/usr/bin/env python3
"""model: saatick's blocks characterised at the corner, then the real-number loop."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))

F_REF = 300e6
T_REF = 1.0 / F_REF
T_REF_PS = 1e12 / F_REF
DECKS = os.path.join(HERE, "model")
NPROC = 1                       # one simulator process at a time inside signoff's parallel runs
FIX_CODE = (1, 128, 8)          # rng, band, count of the drift runs
DV, DT = 0.010, 10.0            # drift runs: supply and temperature steps either side
DIV_REL = 25e-12               # the divider's release before a clock rise (its setup is below)
RING_PTS = 6                    # ring runs spread over the DACs' ictrl range
F_RET = (2.4e9, 4.5e9)          # retention-shift runs (and two more ring points)


# ---------------------------------------------------------------- measurements
def crossings(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling, linearly interpolated."""
    t = np.asarray(t, float)
    s = np.asarray(v, float) - level
    if len(t) != len(s) or len(t) < 2 or not np.all(np.isfinite(s)) or not np.all(np.isfinite(t)):
        raise ValueError("waveform empty, of unequal length or not finite")
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def period_from_edges(edges, skip, count):
    """Mean period of `count` periods after the first `skip` (rising edges)."""
    e = np.asarray(edges, float)
    if len(e) < skip + count + 1:
        raise ValueError("%d edges, %d needed" % (len(e), skip + count + 1))
    p = (e[skip + count] - e[skip]) / count
    if not p > 0:
        raise ValueError("edges not ascending")
    return float(p)


def delay_after(a_edges, b_edges, limit):
    """For each edge of a, the first edge of b after it, within limit: the delays (a to b)."""
    b = np.asarray(b_edges, float)
    out = []
    for x in a_edges:
        later = b[(b > x) & (b <= x + limit)]
        if len(later):
            out.append(later[0] - x)
    if not out:
        raise ValueError("no edge of b within %g s after an edge of a" % limit)
    return np.array(out)


def flip_point(delta, decision, mixed_max=1.0):
    """The phase at which a bang-bang decision flips from 1 (early side: small delta) to 0, along
    ascending delta: (flip, resolution, half-width of the mixed region). Where decisions are mixed
    near the flip (a 0 below a 1), the flip is the middle of the mixed region and its half-width is
    returned; a mixed region wider than mixed_max, or decisions that do not start at 1 and end at
    0, fail."""
    d = np.asarray(delta, float)
    q = np.asarray(decision, int)
    if len(d) < 2 or len(d) != len(q) or not np.all(np.isfinite(d)) or not np.all((q == 0) | (q == 1)):
        raise ValueError("too few or garbled decisions")
    o = np.argsort(d)
    d, q = d[o], q[o]
    if q[0] != 1 or q[-1] != 0:
        raise ValueError("the decisions do not span the flip (first %d, last %d)" % (q[0], q[-1]))
    k1 = int(np.nonzero(q == 0)[0][0])           # first 0
    k2 = int(np.nonzero(q == 1)[0][-1])          # last 1
    if k2 < k1:
        return float(0.5 * (d[k1 - 1] + d[k1])), float(d[k1] - d[k1 - 1]), 0.0
    if d[k2] - d[k1] > mixed_max:
        raise ValueError("decisions mixed over %.3g ps around the flip" % (d[k2] - d[k1]))
    return float(0.5 * (d[k1] + d[k2])), float(d[k2 + 1] - d[k1 - 1]), float(0.5 * (d[k2] - d[k1]))


def tau_first_order(t, y, t_step):
    """Time constant of a first-order step response: time from t_step to 63.2 % of the move
    (final value: the mean of the last 10 % of the record)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if len(t) < 10 or not np.all(np.isfinite(y)):
        raise ValueError("step record empty or not finite")
    y0 = float(np.interp(t_step, t, y))
    y1 = float(np.mean(y[int(0.9 * len(y)):]))
    if abs(y1 - y0) <= 1e-6 * max(abs(y0), abs(y1), 1e-30):
        raise ValueError("the step does not move")
    m = t > t_step
    frac = (y[m] - y0) / (y1 - y0)
    hit = np.nonzero(frac >= 1 - math.exp(-1))[0]
    if not len(hit):
        raise ValueError("63 % never reached")
    i = hit[0]
    tm, fm = t[m], frac
    if i == 0:
        return float(tm[0] - t_step)
    x = tm[i - 1] + (1 - math.exp(-1) - fm[i - 1]) / (fm[i] - fm[i - 1]) * (tm[i] - tm[i - 1])
    return float(x - t_step)


def transfer_complex(phi_in, phi_out, t, fm):
    """Jitter transfer at fm as a complex ratio (output over input, lock-in on whole periods)."""
    t = np.asarray(t, float)
    a = np.asarray(phi_in, float)
    b = np.asarray(phi_out, float)
    if len(t) < 8 or len(a) != len(t) or len(b) != len(t) or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("transfer record empty, unequal or not finite")
    n_per = math.floor((t[-1] - t[0]) * fm)
    if n_per < 1:
        raise ValueError("record shorter than one period of fm")
    m = t < t[0] + n_per / fm
    e = np.exp(-2j * math.pi * fm * t[m])
    ai = np.dot(a[m] - a[m].mean(), e)
    bo = np.dot(b[m] - b[m].mean(), e)
    if not abs(ai) > 0:
        raise ValueError("no input modulation at fm")
    return complex(bo / ai)


def transfer_db(phi_in, phi_out, t, fm):
    """Jitter transfer at fm: the output phase's component at fm against the input's (lock-in on
    sin and cos over whole periods of fm), in dB."""
    t = np.asarray(t, float)
    a = np.asarray(phi_in, float)
    b = np.asarray(phi_out, float)
    if len(t) < 8 or len(a) != len(t) or len(b) != len(t) or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("transfer record empty, unequal or not finite")
    n_per = math.floor((t[-1] - t[0]) * fm)
    if n_per < 1:
        raise ValueError("record shorter than one period of fm")
    m = t < t[0] + n_per / fm
    c, s = np.cos(2 * math.pi * fm * t[m]), np.sin(2 * math.pi * fm * t[m])
    ai = np.hypot(np.dot(a[m] - a[m].mean(), c), np.dot(a[m] - a[m].mean(), s))
    bo = np.hypot(np.dot(b[m] - b[m].mean(), c), np.dot(b[m] - b[m].mean(), s))
    if not ai > 0:
        raise ValueError("no input modulation at fm")
    return float(20 * math.log10(bo / ai)) if bo > 0 else -300.0


def bandwidth_3db(freqs, h_db):
    """-3 dB frequency of a low-pass transfer: the first crossing of 3 dB below the lowest
    frequency's level, interpolated in log f. Fails when the transfer never falls below
    it, when it starts below it, or on a garbled input."""
    f = np.asarray(freqs, float)
    h = np.asarray(h_db, float)
    if len(f) < 2 or len(f) != len(h) or not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(f <= 0):
        raise ValueError("transfer empty, unequal or not finite")
    o = np.argsort(f)
    f, h = f[o], h[o]
    lvl = h[0] - 3.0
    below = np.nonzero(h < lvl)[0]
    if not len(below):
        raise ValueError("the transfer stays above -3 dB up to %g Hz" % f[-1])
    k = int(below[0])
    if k == 0:
        raise ValueError("the transfer is below -3 dB at the lowest frequency")
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    return float(math.exp(x0 + (lvl - h[k - 1]) / (h[k] - h[k - 1]) * (x1 - x0)))


def cold_start_time(t_lock, n_values):
    """Worst (largest) time to lock over the N runs; fails on a missing or non-finite run."""
    if not t_lock:
        raise ValueError("no cold-start runs")
    worst, which = None, None
    for n in n_values:
        if n not in t_lock or t_lock[n] is None or not math.isfinite(t_lock[n]) or t_lock[n] < 0:
            raise ValueError("N = %s: no lock time" % n)
        if worst is None or t_lock[n] > worst:
            worst, which = t_lock[n], n
    return worst, which


# ---------------------------------------------------------------- bench
RETRY_MSGS = ("Transient op failed", "operating point could not be simulated", "op simulation(s) aborted",
              'RHS "length(i(vim))" invalid')


class Run:
    def __init__(self, bench_name):
        import benchenv
        self.B = benchenv.Bench(bench_name)
        B = self.B
        self.root, self.header, self.netlist, self.run = B.root, B.header, B.netlist, B.run
        self.corner, self.vdd = B.corner, B.vdd
        try:
            self.temp = float(B.env("SIGNOFF_TEMP"))
        except ValueError:
            B.fail("SIGNOFF_TEMP=%r is not a number" % os.environ.get("SIGNOFF_TEMP"))
        self.fail = B.fail

    def setup(self):
        os.makedirs(self.run, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        with open(os.path.join(self.run, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)
        kit = os.path.join(self.run, "kit.sp")
        r = subprocess.run([sys.executable, os.path.join(self.root, "benches/lib/kitcells.py"), kit,
                            "DFFLQNx1_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], capture_output=True, text=True)
        if r.returncode != 0:
            self.fail("kit cells: %s" % r.stderr.strip())
        parents = [os.path.join(self.root, "cells", c + ".sp") for c in ("ring", "osc", "divider")]
        for f in [self.header, self.netlist] + parents:
            if not os.path.isfile(f):
                self.fail("missing file %s" % f)
        with open(self.netlist) as f:
            self.has_rcdac = re.search(r"^\s*\.subckt\s+rcdac\s", f.read(), re.M | re.I) is not None
        with open(os.path.join(self.run, "env.inc"), "w") as f:
            f.write(".include %s\n.param vtmis=0\n.option method=trap\n.include %s\n.include %s\n" %
                    (self.header, self.netlist, kit))
            for p in parents:
                f.write(".include %s\n" % p)
        shutil.copy(os.path.join(DECKS, "rcdac.inc" if self.has_rcdac else "norcdac.inc"),
                    os.path.join(self.run, "rc.inc"))

    def spice(self, jobs, soft=(), retried=()):
        """Runs the decks of jobs [(name, deck, {param: value})], NPROC at a time, each in its own
        folder under the run folder with its par.inc; returns {name: log text}."""
        pending, running, logs = list(jobs), [], {}
        while pending or running:
            while pending and len(running) < NPROC:
                name, deck, par = pending.pop(0)
                d = os.path.join(self.run, name)
                os.makedirs(d, exist_ok=True)
                for inc in ("env.inc", "rc.inc", ".spiceinit"):
                    shutil.copy(os.path.join(self.run, inc), os.path.join(d, inc))
                num = {k: v for k, v in par.items() if k not in ("opt", "pin")}
                if deck in ("ring.sp", "chain.sp"):
                    num.setdefault("redop", 0)
                with open(os.path.join(d, "par.inc"), "w") as f:
                    f.write(".param %s\n" % " ".join("%s=%.9g" % kv for kv in num.items()) if num else "* none\n")
                with open(os.path.join(d, "opt.inc"), "w") as f:
                    f.write((par.get("opt") or "* default options") + "\n")
                with open(os.path.join(d, "pin.inc"), "w") as f:
                    f.write((par.get("pin") or "* no pins") + "\n")
                log = open(os.path.join(d, "ngspice.log"), "w")
                p = subprocess.Popen(["ngspice", "-b", os.path.join(DECKS, deck)], cwd=d, stdout=log,
                                     stderr=subprocess.STDOUT)
                running.append((name, p, log, par))
            if len(running) == 1 and (NPROC == 1 or not pending):
                running[0][1].wait()
            else:
                time.sleep(0.05)
            for item in list(running):
                name, p, log, par = item
                if p.poll() is None:
                    continue
                running.remove(item)
                log.close()
                with open(os.path.join(self.run, name, "ngspice.log")) as f:
                    text = f.read()
                if p.returncode != 0:
                    self.fail("ngspice exited %d on %s (see %s/ngspice.log)" % (p.returncode, name, name))
                bad = [b for b in ("Error", "error:", "Timestep too small", "simulation(s) aborted") if b in text]
                if bad and name in retried:
                    # operating points that failed and were taken again (the deck's dcretry)
                    lines = text.splitlines()
                    nfail = sum("operating point could not be simulated" in ln for ln in lines)
                    nretry = sum(ln.startswith("dcretry") for ln in lines)
                    other = [ln for ln in lines if ("Error" in ln or "error:" in ln or "aborted" in ln)
                             and not any(k in ln for k in RETRY_MSGS)]
                    if nretry and nfail == nretry and not other:
                        print("# %s: %d operating points failed and were taken again with noopiter" % (name, nretry))
                        bad = []
                # a stop at the stop time itself (the waveform complete): not a failure
                mt = re.search(r"Timestep too small; time = (\S+),", text)
                if mt and set(bad) <= {"Timestep too small", "simulation(s) aborted"} and par and "tstop" in par \
                        and float(mt.group(1)) >= par["tstop"] * (1 - 1e-5):
                    print("# %s: ngspice stopped with 'timestep too small' at its stop time; the run is complete" % name)
                    bad = []
                if bad and name in soft:
                    logs[name] = None
                    continue
                if bad:
                    self.fail("%s/ngspice.log says '%s'" % (name, bad[0]))
                logs[name] = text
        return logs

    def wave(self, name, fname, ncols, tstop=None):
        path = os.path.join(self.run, name, fname)
        if not os.path.isfile(path):
            self.fail("%s wrote no %s" % (name, fname))
        try:
            a = np.loadtxt(path, ndmin=2)
        except ValueError as e:
            self.fail("%s/%s is not readable: %s" % (name, fname, e))
        if a.shape[1] != ncols:
            self.fail("%s/%s has %d columns, expected %d" % (name, fname, a.shape[1], ncols))
        # the deck's stop time passes through a control variable (6 significant digits)
        if tstop is not None and a[-1, 0] < tstop * (1 - 1e-5):
            self.fail("%s stopped at %.4g s before its stop time %.4g s" % (name, a[-1, 0], tstop))
        return a


def dc_points(R, log):
    pts = {}
    for line in log.splitlines():
        p = line.split()
        if len(p) == 6 and p[0] == "dcpt":
            pts[(p[1], int(p[2]))] = tuple(float(x) for x in p[3:])
    return pts


def characterise(R):
    """The blocks' parameters at the corner (model/README.md), measured by the decks of
    benches/model; returns ({name: value}, {informative name: value})."""
    P, info = {"vdd_v": R.vdd, "temp_c": R.temp}, {}
    fail = R.fail
    vdd = R.vdd
    # batch 1: operating points, BBPD coarse walk, divider, unit settling
    logs = R.spice([
        ("dc", "dc.sp", {}),
        ("div", "div.sp", {"tin": 200e-12, "rel": DIV_REL}),
        ("tau_lo", "tau.sp", {"rngc": 0, "bandc": 0}),
        ("tau_hi", "tau.sp", {"rngc": 3, "bandc": 255}),
    ], retried=("dc",))
    bbrt = bbpd_robust(R, [("bbrt_up", {"tref": T_REF, "d0": -60e-12, "walk": 40e-12, "ncyc": 4}),
                           ("bbrt_dn", {"tref": T_REF, "d0": 60e-12, "walk": -40e-12, "ncyc": 4})])
    pts = dc_points(R, logs["dc"])
    need = [("rng", r) for r in range(4)] + [("cnt", k) for k in range(16)] + [("prs", 1), ("prl", 1)]
    need += [("rc", c) for c in (0, 128, 255)] + [("bandr%d" % r, b) for r in range(4) for b in [0] + [1 << i for i in range(8)]]
    missing = [k for k in need if k not in pts]
    if missing:
        fail("dc: operating points missing: %s" % ", ".join("%s %d" % k for k in missing[:6]))
    for r in range(4):
        base = pts[("bandr%d" % r, 0)][2]
        if not base > 0:
            fail("dc: ictrl at range %d band 0 is not positive" % r)
        P["band_r%d_base_ua" % r] = base * 1e6
        for i in range(8):
            P["band_r%d_b%d_ua" % (r, i)] = (pts[("bandr%d" % r, 1 << i)][2] - base) * 1e6
    ic = np.array([pts[("cnt", k)][2] for k in range(16)])
    if not np.all(np.diff(ic) > 0):
        fail("dc: ictrl is not monotonic in the thermometer count")
    for k in range(16):
        P["therm_c%d_pct" % k] = 100 * (ic[k] / ic[0] - 1)
    P["prop_s_pct"] = 100 * (pts[("prs", 1)][2] - ic[8]) / ic[0]
    P["prop_l_pct"] = 100 * (pts[("prl", 1)][2] - ic[8]) / ic[0]
    i128 = pts[("rc", 128)][2]
    P["rc_c0_pct"] = 100 * (pts[("rc", 0)][2] / i128 - 1)
    P["rc_c255_pct"] = 100 * (pts[("rc", 255)][2] / i128 - 1)
    info["rcdac_in_netlist"] = 1 if R.has_rcdac else 0
    # band code linearity: whole codes against the sum of bits (range 1)
    worst = 0.0
    for b in (85, 170, 127, 129, 63, 191):
        if ("bandr1", b) in pts:
            pred = P["band_r1_base_ua"] + sum(P["band_r1_b%d_ua" % i] for i in range(8) if b >> i & 1)
            u = P["band_r1_base_ua"] * P["therm_c15_pct"] / 1500
            worst = max(worst, abs(pts[("bandr1", b)][2] * 1e6 - pred) / u)
    info["band_sum_of_bits_err_units"] = worst

    # unit settling: count 7 -> 8 at the lowest and highest base currents
    taus = []
    for name in ("tau_lo", "tau_hi"):
        a = R.wave(name, "tau.txt", 2)
        m = re.search(r"^tstep\s+(\S+)", logs[name], re.M)
        if not m:
            fail("%s: no step time in its log" % name)
        try:
            tau = tau_first_order(a[:, 0], a[:, 1], float(m.group(1)))
        except ValueError as e:
            fail("%s: %s" % (name, e))
        i_end = float(np.mean(a[int(0.9 * len(a)):, 1]))
        taus.append((abs(i_end) * 1e6, tau * 1e12))
    (i0, t0), (i1, t1) = taus
    if not (t0 > 0 and t1 > 0 and i1 > i0):
        fail("unit settling: tau %.3g ps at %.3g uA, %.3g ps at %.3g uA" % (t0, i0, t1, i1))
    P["unit_tau_ua"] = i0
    P["unit_tau_ps"] = t0
    P["unit_tau_exp"] = math.log(t0 / t1) / math.log(i1 / i0)

    # BBPD: the decision's flip by a search over the div phase, two runs a step
    bb = bbpd_search(R)
    try:
        bb["retime_rise_ps"] = bbpd_run(R, bbrt["bbrt_up"][0], 4)["retime_rise_ps"]
        bb["retime_fall_ps"] = bbpd_run(R, bbrt["bbrt_dn"][0], 4)["retime_fall_ps"]
    except ValueError as e:
        fail(str(e))
    if bb["retime_rise_ps"] is None or bb["retime_fall_ps"] is None:
        fail("bbpd: bb did not rise in bbrt_up or fall in bbrt_dn")
    for k in ("refbuf_rise_ps", "refbuf_fall_ps", "retime_rise_ps", "retime_fall_ps"):
        P[k] = bb[k]
    P["bbpd_offset_ps"] = bb["flip_ps"]
    P["bbpd_meta_ps"] = bb["meta_ps"]
    info["bbpd_flip_resolution_ps"] = bb["step_ps"]
    info["bbpd_runs_taken_again"] = BB_AGAIN[0]
    info["bbpd_mixed_halfwidth_ps"] = bb["mixed_ps"]

    # divider
    dv = divider_figures(R, 200e-12)
    P.update(dv)

    # ictrl range of the DACs, and icomp per ictrl at count 8 (the ring deck's replica)
    i_lo = P["band_r0_base_ua"]
    i_hi = (P["band_r3_base_ua"] + sum(P["band_r3_b%d_ua" % i] for i in range(8))) * \
        (1 + (P["therm_c15_pct"] + P["prop_s_pct"] + P["prop_l_pct"]) / 100)
    ratio8 = pts[("cnt", 8)][2] / pts[("cnt", 8)][1]
    info["ictrl_min_ua"], info["ictrl_max_ua"] = i_lo, i_hi

    # the ring at the ends of the DACs' range, then the points between and the whole-chain drift
    # runs, each RING_PER periods of a lower estimate of its f: 1.45 GHz at the lowest current
    # (1.56 to 1.92 GHz over the corners, CI run of 1f06505), f rising at least as ictrl^0.65 to the
    # highest (0.79 to 0.86 end to end), the power law through the ends between them (f lies above
    # it); a run that gives too few edges is taken again, twice as long
    ring_i = np.exp(np.linspace(math.log(i_lo * 0.98), math.log(i_hi * 1.02), RING_PTS))
    top = RING_PTS - 1
    rp = {}
    logs, holds = timed_runs(R, [("ring_0", "ring.sp", ring_par(ring_i[0] * 1e-6 / ratio8, ring_i[0], 0,
                                                                  f_est=F_RING_LOW))])
    rp[0] = ring_figures(R, "ring_0", logs["ring_0"], hold=holds["ring_0"], iop=IOP.get("ring_0"))
    f_top = rp[0]["f"] * (ring_i[top] / rp[0]["ictrl_ua"]) ** 0.65
    lg, hd = timed_runs(R, [("ring_%d" % top, "ring.sp", ring_par(ring_i[top] * 1e-6 / ratio8, ring_i[top], 0,
                                                                    f_est=f_top))])
    logs.update(lg)
    holds.update(hd)
    rp[top] = ring_figures(R, "ring_%d" % top, logs["ring_%d" % top], hold=holds["ring_%d" % top],
                           iop=IOP.get("ring_%d" % top))
    k_end = math.log(rp[top]["f"] / rp[0]["f"]) / math.log(rp[top]["ictrl_ua"] / rp[0]["ictrl_ua"])
    f_of = lambda i: rp[0]["f"] * (i / rp[0]["ictrl_ua"]) ** k_end
    jobs = [("ring_%d" % j, "ring.sp", ring_par(ring_i[j] * 1e-6 / ratio8, ring_i[j], 0, f_est=0.92 * f_of(ring_i[j])))
            for j in range(1, top)]
    lg, hd = timed_runs(R, jobs)
    logs.update(lg)
    holds.update(hd)
    for j in range(1, top):
        rp[j] = ring_figures(R, "ring_%d" % j, logs["ring_%d" % j], hold=holds["ring_%d" % j], iop=IOP.get("ring_%d" % j))
    rp = [rp[j] for j in range(RING_PTS)]
    chain = [("chain_0", vdd, R.temp), ("chain_vp", vdd + DV, R.temp), ("chain_vm", vdd - DV, R.temp),
             ("chain_tp", vdd, R.temp + DT), ("chain_tm", vdd, R.temp - DT)]
    r_, b_, k_ = FIX_CODE
    i_fix = (P["band_r%d_base_ua" % r_] + sum(P["band_r%d_b%d_ua" % (r_, i)] for i in range(8) if b_ >> i & 1)) * \
        (1 + P["therm_c%d_pct" % k_] / 100)
    # the ring's f at i_fix (the whole chain: 0.4 % from it, CI run of 1f06505)
    f_fix = math.exp(np.interp(math.log(i_fix), np.log([p["ictrl_ua"] for p in rp]), np.log([p["f"] for p in rp])))
    t_chain = 30e-12 + RING_PER / (0.95 * f_fix)
    jobs = []
    for name, v, tc in chain:
        jobs.append((name, "chain.sp", {"rngc": r_, "bandc": b_, "cnt": k_, "rcc": 128, "vddrun": v,
                                        "temprun": tc, "tstop": t_chain, "tmax": 2e-12, "thold": 0.0, "iua": i_fix}))
    lg, hd = timed_runs(R, jobs, "chain.txt", 2)
    logs.update(lg)
    holds.update(hd)
    fch = {}
    for name, v, tc in chain:
        a = R.wave(name, "chain.txt", 2, RUNPAR[name]["tstop"])
        if name in IOP:
            m = re.search(r"^ictrl_rel\s+(\S+)", logs[name], re.M)
            if not m or not abs(float(m.group(1)) / IOP[name] - 1) < 5e-5:
                fail("%s: ictrl at the release %s, %.6g A at the operating point"
                     % (name, m.group(1) if m else "not in its log", IOP[name]))
        a = a[a[:, 0] > holds[name]]
        e = crossings(a[:, 0], a[:, 1], v / 2)
        try:
            fch[name] = 1.0 / period_from_edges(e, 2, len(e) - 3)
        except ValueError as ex:
            fail("%s: %s" % (name, ex))
    P["drift_vdd_pct_mv"] = 100 * (fch["chain_vp"] - fch["chain_vm"]) / fch["chain_0"] / (2 * DV * 1000)
    P["drift_temp_pct_c"] = 100 * (fch["chain_tp"] - fch["chain_tm"]) / fch["chain_0"] / (2 * DT)
    info["chain_f_ghz"] = fch["chain_0"] / 1e9

    # batch 3: ring at the currents of 2.4 and 4.5 GHz, released and retained
    xs = np.log([p["ictrl_ua"] for p in rp])
    ys = np.log([p["f"] for p in rp])
    if not np.all(np.diff(xs) > 0) or not np.all(np.diff(ys) > 0):
        fail("ring: f(ictrl) is not monotone over the runs")
    jobs = []
    f_ret = []
    for ft in F_RET:
        # inside the DACs' range (where 2.4 or 4.5 GHz lies outside it, the nearest end; said below)
        f_in = min(max(ft, math.exp(ys[0]) * 1.02), math.exp(ys[-1]) / 1.02)
        if f_in != ft:
            print("# ring: %.2f GHz lies outside the DACs' range (%.3f..%.3f GHz): retention shift taken at %.3f GHz"
                  % (ft / 1e9, math.exp(ys[0]) / 1e9, math.exp(ys[-1]) / 1e9, f_in / 1e9))
        f_ret.append(f_in)
    for k, ft in enumerate(f_ret):
        i = math.exp(np.interp(math.log(ft), ys, xs))
        jobs.append(("ring_r%d" % k, "ring.sp", ring_par(i * 1e-6 / ratio8, i, 0, f_est=0.95 * ft)))
        jobs.append(("ring_h%d" % k, "ring.sp", ring_par(i * 1e-6 / ratio8, i, 1, f_est=0.95 * ft)))
    logs, holds = timed_runs(R, jobs)
    for k, ft in enumerate(f_ret):
        rel = ring_figures(R, "ring_r%d" % k, logs["ring_r%d" % k], hold=holds["ring_r%d" % k],
                           iop=IOP.get("ring_r%d" % k))
        hld = ring_figures(R, "ring_h%d" % k, logs["ring_h%d" % k], released=False, hold=holds["ring_h%d" % k],
                           iop=IOP.get("ring_h%d" % k))
        rp.append(rel)
        P["ring_retain_f%d_ghz" % k] = rel["f"] / 1e9
        P["ring_retain_pct%d" % k] = 100 * (hld["f"] / rel["f"] - 1)
    rp.sort(key=lambda p: p["ictrl_ua"])
    P["ring_npts"] = len(rp)
    for j, p in enumerate(rp):
        P["ring_i%d_ua" % j] = p["ictrl_ua"]
        P["ring_f%d_ghz" % j] = p["f"] / 1e9
    P["ring_k"] = math.log(rp[-1]["f"] / rp[-2]["f"]) / math.log(rp[-1]["ictrl_ua"] / rp[-2]["ictrl_ua"])
    near = min(rp, key=lambda p: abs(p["f"] - 4.5e9))
    P["ring_duty"] = near["duty"]
    tper = np.array([1e12 / p["f"] for p in rp])
    tst = np.array([p["start_ps"] for p in rp])
    P["ring_start_per"], P["ring_start_ps"] = (float(v) for v in np.polyfit(tper, tst, 1))
    info["ring_start_fit_resid_ps"] = float(np.max(np.abs(np.polyval([P["ring_start_per"], P["ring_start_ps"]], tper) - tst)))
    P["div_first_ps"] = float(np.mean([p["div_first_ps"] for p in rp]))
    ob = np.mean([p["obuf_rise_ps"] for p in rp]), np.mean([p["obuf_fall_ps"] for p in rp])
    P["outbuf_rise_ps"], P["outbuf_fall_ps"] = float(ob[0]), float(ob[1])
    P["ret_rise_ps"] = float(np.mean([p["clk_rise_ps"] for p in rp])) - ob[0] - ob[1]
    P["ret_fall_ps"] = float(np.mean([p["clk_fall_ps"] for p in rp])) - ob[0] - ob[1]
    # the model's f at the drift runs' code against the chain's own
    f_mod = model_f(P, FIX_CODE)
    info["chain_model_err_pct"] = 100 * (f_mod / fch["chain_0"] - 1)
    return P, info


T_HOLD_UIC = 10e-9              # held start from zero where the held ring's operating point fails
                                # (ictrl within 5e-5 in 2 ns: 6 ns at ff_cold, 8.5 ns at ss_cold; ring_figures checks it)
T_PIN = 0.5e-9                  # held start from the reduced operating point: pinned to 0.21 ns, released at 0.52 ns
F_RING_LOW = 1.45e9             # lower estimate of f at the DACs' lowest ictrl
RING_PER = 9.0                  # ring and chain runs: periods at the run's lower estimate of f (9 rising edges used)


def t_hold(iua):
    """The held start's hold at an ictrl of iua: the DACs settle faster at a higher current (5e-5 in
    2 ns reached after 8.5 ns at 55 uA (ss_cold), 6 ns at 92 uA (ff_cold), 5 ns at 290 to 470 uA)."""
    if not iua or not iua > 0:
        return T_HOLD_UIC
    return min(T_HOLD_UIC, 4e-9 + 400e-9 / iua)


def ring_par(icomp, ictrl_ua, ret, thold=0.0, f_est=1.2e9):
    return {"icomp": icomp, "ret": ret, "tstop": thold + 30e-12 + RING_PER / f_est, "thold": thold, "iua": ictrl_ua}


HELD = [False]
IOP = {}                        # run: ictrl of its reduced operating point (A)
RUNPAR = {}                     # run: the parameters it ran with


def pin_text(log):
    """pin.inc from a reduced operating point's printed node voltages (device-internal nodes, named
    with '#', excluded): each node held at its voltage through 0.01 S until 0.2 ns."""
    k = log.find("ictrl_dc")
    if k < 0:
        return None
    pins = re.findall(r"^([^\s#=]+) = (\S+)$", log[k:], re.M)
    if not pins:
        return None
    out = ["Vpin pinon 0 pwl(0 1 200p 1 210p 0)"]
    for j, (node, v) in enumerate(pins):
        out.append("Bpin%d %s 0 i=0.01*v(pinon)*(v(%s)-(%s))" % (j, node, node, v))
    return "\n".join(out)


def held_job(R, name, deck, p):
    """The job started held from the reduced operating point (the deck without divider and PHY
    buffer, redop = 1), with that point's ictrl; where that point fails too, held from zero."""
    op = R.spice([(name + "_op", deck, dict(p, redop=1, thold=0.0))], soft=[name + "_op"])[name + "_op"]
    m = re.search(r"^ictrl_dc\s+(\S+)", op or "", re.M)
    pins = pin_text(op or "")
    if m and pins:
        return (name, deck, dict(p, thold=T_PIN, tstop=p["tstop"] - p.get("thold", 0.0) + T_PIN, pin=pins)), \
            float(m.group(1))
    th = t_hold(p.get("iua"))
    print("# %s: the reduced operating point failed too: held from zero for %.3g ns" % (name, th * 1e9))
    return (name, deck, dict(p, thold=th, tstop=p["tstop"] - p.get("thold", 0.0) + th)), None


def timed_runs(R, jobs, wave="ring.txt", ncols=7, need=9):
    """spice_held, and each run with fewer than `need` rising fb edges after its release taken
    again with twice its ringing time."""
    logs, holds = spice_held(R, jobs)
    short = []
    for name, deck, p in jobs:
        a = R.wave(name, wave, ncols)
        e = crossings(a[:, 0], a[:, 1], p.get("vddrun", R.vdd) / 2)
        if np.sum(e > holds[name] + 22.5e-12) < need:
            short.append((name, deck, dict(p, tstop=2 * p["tstop"] - p.get("thold", 0.0))))
    if short:
        print("# %s: too few edges, taken again twice as long" % ", ".join(j[0] for j in short))
        lg, hd = spice_held(R, short)
        logs.update(lg)
        holds.update(hd)
    return logs, holds


def spice_held(R, jobs):
    """R.spice NPROC jobs at a time from their operating points; after the first whose operating
    point fails, that job and every later one start held (held_job): a failed operating point costs
    10 s."""
    logs, holds, held = {}, {}, []
    for c in range(0, len(jobs), NPROC):
        chunk, redo = jobs[c:c + NPROC], []
        if not HELD[0]:
            lgs = R.spice(chunk, soft=[j[0] for j in chunk])
            for name, deck, p in chunk:
                if lgs[name] is not None:
                    logs[name], holds[name], RUNPAR[name] = lgs[name], p.get("thold", 0.0), p
                else:
                    redo.append((name, deck, p))
            if redo:
                HELD[0] = True
                print("# %s: operating point failed; this and every later ring and chain run start held"
                      % ", ".join(j[0] for j in redo))
        else:
            redo = list(chunk)
        if not redo:
            continue
        hj = []
        for name, deck, p in redo:
            job, iop = held_job(R, name, deck, p)
            hj.append(job)
            IOP.pop(name, None)
            if iop is not None:
                IOP[name] = iop
        logs.update(R.spice(hj))
        for job in hj:
            holds[job[0]], RUNPAR[job[0]] = job[2]["thold"], job[2]
            held.append(job[0])
    if held:
        print("# held start: %s" % ", ".join(held))
    return logs, holds


def ring_figures(R, name, log, released=True, hold=0.0, iop=None):
    a = R.wave(name, "ring.txt", 7)
    t, fb, div, clk, fbx, clko, im = (a[:, c] for c in range(7))
    v2 = R.vdd / 2
    t_rel = hold + 22.5e-12
    if hold > 0 and iop is not None:
        # held start from the reduced operating point: ictrl at the release is that point's
        i1 = np.interp(hold, t, im)
        if not abs(i1 / iop - 1) < 5e-5:
            R.fail("%s: ictrl %.6g A at the release, %.6g A at the operating point" % (name, i1, iop))
        ictrl = abs(iop) * 1e6
    elif hold > 0:
        # ictrl at the release, settled under the hold
        i1, i0 = np.interp(hold, t, im), np.interp(hold - 2e-9, t, im)
        if not abs(i1 / i0 - 1) < 5e-5:
            R.fail("%s: ictrl still moving at the release of the held start (%.2g in 2 ns)" % (name, i1 / i0 - 1))
        ictrl = abs(i1) * 1e6
    else:
        m = re.search(r"^ictrl_dc\s+(\S+)", log, re.M)
        if not m:
            R.fail("%s: no DC ictrl in its log" % name)
        ictrl = abs(float(m.group(1))) * 1e6
    try:
        r = crossings(t, fb, v2)
        fl = crossings(t, fb, v2, False)
        r = r[r > t_rel]
        per = period_from_edges(r, 2, min(len(r) - 3, 6))
        out = {"ictrl_ua": ictrl, "f": 1 / per, "start_ps": (r[0] - t_rel) * 1e12}
        fl2 = fl[(fl > r[2]) & (fl < r[-1])]
        out["duty"] = float(np.mean(delay_after(r[2:-1], fl2, per))) / per
        if released:
            d = crossings(t, div, v2)
            d = d[d > t_rel]        # a held start from zero (uic) can leave a step of div at time 0
            out["div_first_ps"] = float(d[0] - r[r < d[0]][-1]) * 1e12
            xr, xf = crossings(t, fbx, v2), crossings(t, fbx, v2, False)
            cr, cf = crossings(t, clk, v2), crossings(t, clk, v2, False)
            kr, kf = crossings(t, clko, v2), crossings(t, clko, v2, False)
            kr, kf = kr[kr > t_rel], kf[kf > t_rel]     # a held start's edges at time 0 are not the ring's
            rs = r[2:-2]
            fs = fl[(fl > r[2]) & (fl < r[-2])]
            out["obuf_rise_ps"] = 0.5e12 * (np.mean(delay_after(rs, xr, per / 2)) + np.mean(delay_after(kr, cr, per / 2)))
            out["obuf_fall_ps"] = 0.5e12 * (np.mean(delay_after(fs, xf, per / 2)) + np.mean(delay_after(kf, cf, per / 2)))
            out["clk_rise_ps"] = 1e12 * np.mean(delay_after(fs, cr, per))
            out["clk_fall_ps"] = 1e12 * np.mean(delay_after(rs, cf, per))
    except (ValueError, IndexError) as e:
        R.fail("%s: %s" % (name, e))
    return out


def bbpd_run(R, name, ncyc=2):
    """One BBPD run at a fixed div phase (two reference cycles; the second decides): the phase at
    the StrongARM's inputs, the decision, its time, and the buffers' delays."""
    a = R.wave(name, "bbpd.txt", 7)
    t, rin, rck, div, sap, san, bb = (a[:, c] for c in range(7))
    v2 = R.vdd / 2
    ri, rif = crossings(t, rin, v2), crossings(t, rin, v2, False)
    rc, rcf = crossings(t, rck, v2), crossings(t, rck, v2, False)
    dv = crossings(t, div, v2)
    if len(rc) < ncyc:
        raise ValueError("%s: %d ref_clk rises, %d expected" % (name, len(rc), ncyc))
    x = rc[1]
    near = dv[np.abs(dv - x) < T_REF / 2]
    if len(near) != 1:
        raise ValueError("%s: no single div edge around ref_clk's second rise" % name)
    out = {"delta_ps": (near[0] - x) * 1e12,
           "dec": 1 if np.interp(x + T_REF / 4, t, sap) > v2 else 0,
           "refbuf_rise_ps": 1e12 * float(np.mean(delay_after(ri, rc, T_REF / 2))),
           "refbuf_fall_ps": 1e12 * float(np.mean(delay_after(rif, rcf, T_REF / 2)))}
    w = sap if out["dec"] else san
    up = crossings(t, w, v2)
    up = up[(up > x) & (up < x + T_REF / 2)]
    out["tdec_ps"] = (up[0] - x) * 1e12 if len(up) else float("nan")
    bbr, bbf = crossings(t, bb, v2), crossings(t, bb, v2, False)
    try:
        out["retime_rise_ps"] = 1e12 * float(np.mean(delay_after(rcf, bbr, T_REF / 2)))
    except ValueError:
        out["retime_rise_ps"] = None
    try:
        out["retime_fall_ps"] = 1e12 * float(np.mean(delay_after(rcf, bbf, T_REF / 2)))
    except ValueError:
        out["retime_fall_ps"] = None
    return out


# bbpd.sp's tries: trap at a 5 ps maximum step; gear at 2 ps; gear at 1 ps and 0.01 ps later
BB_TRIES = (("", 5e-12, 0.0), (".option method=gear", 2e-12, 0.0), (".option method=gear", 1e-12, 0.01e-12))
BB_AGAIN = [0]


def bbpd_robust(R, jobs):
    """Runs bbpd.sp for jobs [(name, par)]; a run that stops (ngspice: timestep too small, where
    the reference receiver's Schmitt snaps beside a regenerating StrongARM, or at balance) is
    taken again with the next of BB_TRIES; the last try must finish. Returns {name: (folder, par)}."""
    out, todo = {}, list(jobs)
    for k, (opt, tmax, shift) in enumerate(BB_TRIES):
        sfx = "" if k == 0 else "_t%d" % k
        run = [(name + sfx, "bbpd.sp", dict(par, tmax=tmax, d0=par["d0"] + shift, opt=opt)) for name, par in todo]
        last = k == len(BB_TRIES) - 1
        logs = R.spice(run, soft=() if last else [j[0] for j in run])
        again = []
        for (name, par), (folder, _, p) in zip(todo, run):
            if logs[folder] is None:
                again.append((name, par))
            else:
                out[name] = (folder, p)
        if k:
            BB_AGAIN[0] += len(todo)
        if again:
            print("# bbpd: %s stopped (timestep too small): taken again with '%s', tmax %g ps"
                  % (", ".join(n_ for n_, _ in again), BB_TRIES[k + 1][0] or "trap", BB_TRIES[k + 1][1] * 1e12))
        todo = again
        if not todo:
            break
    return out


def bbpd_search(R):
    """The div phase at which the StrongARM's decision flips, by a search of two runs a step
    (thirds of the bracket) down to 0.05 ps (bbpd_robust: a run that stops is taken again). The
    metastable window: the decision time's growth tau ln(1/|delta - flip|) extrapolated to the
    half period the retiming flop leaves."""
    res = []
    n = [0]

    def runs(d0s):
        jobs = []
        for d in d0s:
            n[0] += 1
            # 1.9 reference periods: the second ref_clk rise decides, resolved within half a period
            jobs.append(("bbpd_%02d" % n[0], {"tref": T_REF, "d0": d * 1e-12, "walk": 0, "ncyc": 0.9}))
        done = bbpd_robust(R, jobs)
        out = []
        for name, _ in jobs:
            name, par = done[name]
            try:
                r = bbpd_run(R, name)
            except ValueError as e:
                R.fail(str(e))
            r["src_ps"] = par["d0"] * 1e12
            out.append(r)
            res.append(r)
        return out

    lo, hi = runs([-20.0, 40.0])
    if not (lo["dec"] == 1 and hi["dec"] == 0):
        R.fail("bbpd: the decision does not flip between div phases %.1f and %.1f ps at the StrongARM"
               % (lo["delta_ps"], hi["delta_ps"]))
    a, b = lo["src_ps"], hi["src_ps"]
    while b - a > 0.05:
        m1, m2 = a + (b - a) / 3, a + 2 * (b - a) / 3
        r1, r2 = runs([m1, m2])
        if r1["dec"] == 0:
            b = m1
        elif r2["dec"] == 0:
            a, b = m1, m2
        else:
            a = m2
    ds = np.array([r["delta_ps"] for r in res])
    qs = np.array([r["dec"] for r in res])
    try:
        flip, step, mixed = flip_point(ds, qs)
    except ValueError as e:
        R.fail("bbpd: %s" % e)
    out = {"flip_ps": flip, "step_ps": step, "mixed_ps": mixed}
    for k in ("refbuf_rise_ps", "refbuf_fall_ps"):
        v = [r[k] for r in res if r[k] is not None]
        if not v:
            R.fail("bbpd: no %s measured" % k)
        out[k] = float(np.mean(v))
    td = np.array([r["tdec_ps"] for r in res])
    ok = np.isfinite(td) & (np.abs(ds - flip) > 1e-4) & (np.abs(ds - flip) < 5)
    out["meta_ps"] = 0.0
    if ok.sum() >= 4:
        x = -np.log(np.abs(ds[ok] - flip))
        tau, c0 = np.polyfit(x, td[ok], 1)
        avail = T_REF_PS / 2 - 60.0     # the retiming flop's clock-to-output, about
        if tau > 0:
            out["meta_ps"] = float(math.exp(-(avail - c0) / tau))
    else:
        R.fail("bbpd: too few decision times near the flip for the metastable window")
    # decisions mixed near the flip (the StrongARM's kickback on div): the window is at least that
    out["meta_ps"] = max(out["meta_ps"], mixed)
    return out


def divider_figures(R, tin):
    a = R.wave("div", "div.txt", 4)
    t, fb, div, rst = (a[:, c] for c in range(4))
    v2 = R.vdd / 2
    out = {}
    try:
        r = crossings(t, fb, v2)
        d, df = crossings(t, div, v2), crossings(t, div, v2, False)
        rel = crossings(t, rst, v2, False)[0]
        if len(d) < 3 or len(df) < 2:
            raise ValueError("%d div rises, %d falls: too few" % (len(d), len(df)))
        first_fb = r[r > rel][0]
        src = r[r < d[0]][-1]
        if abs(src - first_fb) > 1e-15:
            raise ValueError("the first fb rise %.1f ps after the release was not counted" % ((first_fb - rel) * 1e12))
        out["div_setup_ps"] = (first_fb - rel) * 1e12
        out["div_dly_ps"] = float(np.mean([(y - r[r < y][-1]) * 1e12 for y in d[1:]]))
        fd = df[df > d[0]]
        out["div_low_cycles"] = int(round((d[1] - fd[0]) / tin))
        if not 1 <= out["div_low_cycles"] <= 7:
            raise ValueError("div low for %d cycles" % out["div_low_cycles"])
        if abs((d[2] - d[1]) / tin - 8) > 0.01:
            raise ValueError("div period %.3f input cycles at N = 8" % ((d[2] - d[1]) / tin))
    except (ValueError, IndexError) as e:
        R.fail("div: %s" % e)
    return out


def model_f(P, code):
    """The model's f (Hz) at (rng, band, count), props off, rc 128, as model/ring_am.sv computes it."""
    r, b, k = code
    i = P["band_r%d_base_ua" % r] + sum(P["band_r%d_b%d_ua" % (r, j)] for j in range(8) if b >> j & 1)
    i *= 1 + P["therm_c%d_pct" % k] / 100
    n = int(P["ring_npts"])
    xi = [P["ring_i%d_ua" % j] for j in range(n)]
    yf = [P["ring_f%d_ghz" % j] for j in range(n)]
    if i >= xi[-1]:
        return 1e9 * yf[-1] * (i / xi[-1]) ** P["ring_k"]
    j = 0
    while j < n - 2 and i >= xi[j + 1]:
        j += 1
    s = math.log(yf[j + 1] / yf[j]) / math.log(xi[j + 1] / xi[j])
    return 1e9 * yf[j] * (i / xi[j]) ** s


def edge_segments(path):
    """The transfer run's edge log: per modulation frequency, (fm, ncyc, ref edges [actual,
    nominal], div edges)."""
    segs, cur = [], None
    with open(path) as f:
        for line in f:
            p = line.split()
            if not p:
                continue
            if p[0] == "f":
                cur = [float(p[1]), int(p[2]), [], []]
            elif p[0] == "r" and cur is not None:
                cur[2].append((float(p[1]), float(p[2])))
            elif p[0] == "d" and cur is not None:
                cur[3].append(float(p[1]))
            elif p[0] == "e" and cur is not None:
                segs.append(cur)
                cur = None
            elif p[0] not in ("r", "d"):
                raise ValueError("unparsed line in %s: %r" % (path, line[:40]))
    return segs


def transfer_from_edges(seg):
    """Input phase (reference edge against its nominal time) and output phase (nearest div rise
    against the same nominal time) over the last ncyc cycles; the complex transfer at fm."""
    fm, ncyc, refs, divs = seg
    refs = np.array(refs[-(ncyc + 1):-1], float)     # the last one's div edge falls after the log
    d = np.array(divs, float)
    if len(refs) < ncyc or len(d) < ncyc // 2:
        raise ValueError("%.3g Hz: %d reference and %d div edges for %d cycles" % (fm, len(refs), len(d), ncyc))
    k = np.searchsorted(d, refs[:, 0])
    k = np.clip(k, 1, len(d) - 1)
    near = np.where(np.abs(d[k] - refs[:, 0]) < np.abs(d[k - 1] - refs[:, 0]), d[k], d[k - 1])
    if np.max(np.abs(near - refs[:, 0])) > T_REF_PS / 4:
        raise ValueError("%.3g Hz: a div edge more than a quarter period from its reference edge" % fm)
    phi_in = refs[:, 0] - refs[:, 1]
    phi_out = near - refs[:, 1]
    return transfer_complex(phi_in, phi_out, refs[:, 1] * 1e-12, fm)


def write_params(path, P, corner, note):
    with open(path, "w") as f:
        f.write("# saatick model parameters, %s: generated by benches/model.py (%s)\n" % (corner, note))
        for k in sorted(P):
            v = P[k]
            if isinstance(v, int) or k in ("ring_npts", "div_low_cycles"):
                f.write("%s %d\n" % (k, int(v)))
            else:
                f.write("%s %.6g\n" % (k, v))


def readme_names(root):
    """The required parameter names of model/README.md (patterns <r>, <i>, <k>, <j> expanded)."""
    path = os.path.join(root, "model", "README.md")
    if not os.path.isfile(path):
        return None
    names = []
    with open(path) as f:
        for line in f:
            if not line.startswith("| `"):
                continue
            if "optional" in line:
                continue
            for nm in re.findall(r"`([a-z0-9_<>]+)`", line.split("|")[1]):
                names.append(nm)
    return names


MODEL_FILES = ["params.sv", "banddac_am.sv", "tdac_am.sv", "rcdac_am.sv", "ring_am.sv", "cgate_am.sv",
               "divider_am.sv", "outbuf_am.sv", "refbuf_am.sv", "strongarm_am.sv", "retime_am.sv",
               "inv_am.sv", "saatick_am.sv"]
RTL_FILES = ["saatick_pkg.sv", "regs.sv", "seq.sv", "bandsearch.sv", "loopfilter.sv", "lockdet.sv",
             "recenter.sv", "divmon.sv", "clkstop.sv", "saatick_ctrl.sv"]
N_ALL = list(range(8, 16))
N_TRANSFER = (8, 15)
PM_AMP_PS = 2.0            # noise sources at 0
PM_AMP_NOISE_PS = 10.0     # noise sources on: within the loop's own phase wander, above its lock-in noise
NOISE_FM = 10e6            # the white level of the frequency noise, taken near the loop's corner
# Icarus runs at about 0.3 us of loop a second: the 122 us drift run (and the transfer runs) take
# Verilator only, inside the bench's time
ICARUS_SKIP = ("drift",)
WINDOW_CASES = (("stop", 15), ("nchange", 8))
ACQ_RUNS = 60               # tb_model's acq case: landings 3..12, +-100, +-115, +-130 ps


def build(R):
    srcs = [os.path.join(R.root, "model", f) for f in MODEL_FILES] + \
        [os.path.join(R.root, "rtl", f) for f in RTL_FILES] + [os.path.join(DECKS, "tb_model.sv")]
    for f in srcs:
        if not os.path.isfile(f):
            R.fail("missing source %s" % f)
    inc = "-I" + os.path.join(R.root, "model")
    d = os.path.join(R.run, "sim")
    os.makedirs(d, exist_ok=True)
    env = dict(os.environ, HOME=d, TMPDIR="/tmp")
    r = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                        inc, "--top-module", "tb_model", "--Mdir", os.path.join(d, "vl"), "-o", "tb_model"] + srcs,
                       capture_output=True, text=True, env=env)
    with open(os.path.join(d, "verilator_build.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(os.path.join(d, "vl", "tb_model")):
        R.fail("Verilator build failed (sim/verilator_build.log)")
    r = subprocess.run(["iverilog", "-g2012", inc, "-s", "tb_model", "-o", os.path.join(d, "tb_model.vvp")] + srcs,
                       capture_output=True, text=True, env=env)
    with open(os.path.join(d, "icarus_build.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(os.path.join(d, "tb_model.vvp")):
        R.fail("Icarus build failed (sim/icarus_build.log)")
    return d


def simulate(R, d, sim, case, n, pf, extra=(), tag=""):
    """One scenario run; returns its RESULT lines and the invariant failures its monitors printed."""
    name = "%s_%s%s_n%d" % (sim, case, "_" + tag if tag else "", n)
    if sim == "verilator":
        cmd = [os.path.join(d, "vl", "tb_model")]
    else:
        cmd = ["vvp", "-n", os.path.join(d, "tb_model.vvp")]
    cmd += ["+params=%s" % pf, "+case=%s" % case, "+n=%d" % n] + list(extra)
    t0 = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=d)
    out = r.stdout + r.stderr + "\n# wall %.1f s\n" % (time.time() - t0)
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(out)
    if r.returncode != 0:
        R.fail("%s exited %d (sim/%s.log)" % (name, r.returncode, name))
    res = {}
    for line in out.splitlines():
        p = line.split()
        if p[:1] == ["RESULT"] and len(p) >= 3:
            res.setdefault(p[1], []).append(p[2:])
    inv = [int(m) for m in re.findall(r"^inv_am: \S+ invariant_failures = (\d+)", out, re.M)]
    if "case_failures" not in res or "param_errors" not in res:
        R.fail("%s ended without its result lines (sim/%s.log)" % (name, name))
    if int(res["param_errors"][0][0]) != 0:
        R.fail("%s: %s parameter errors (sim/%s.log)" % (name, res["param_errors"][0][0], name))
    if len(inv) != 1:
        R.fail("%s: %d invariant monitor lines, 1 expected (sim/%s.log)" % (name, len(inv), name))
    res["_inv"] = inv[0]
    res["_fails"] = int(res["case_failures"][0][0])
    res["_name"] = name
    return res


def model_loop(R, pf, noisy, P):
    """The scenarios on pf (noise sources at 0); the jitter transfer on each of noisy [(label,
    file)], the model with the characterised noise sources on (jitter_sources). One simulation at
    a time; every run's invariant failures are counted."""
    d = build(R)
    fig, notes = {}, []
    inv_total = 0
    cold = {"verilator": {}, "icarus": {}}
    nolock = []
    scen = [("drift", 15), ("jump", 15), ("refloss", 8), ("stop", 15), ("nchange", 8), ("sleep", 15)]

    def counted(res, label=None):
        nonlocal inv_total
        inv_total += res["_inv"]
        if label:
            fig["invariant_failures_%s" % label] = res["_inv"]
        if res["_fails"]:
            notes.append("%s: %d failed checks" % (res["_name"], res["_fails"]))

    # cold starts and scenarios, both simulators
    for sim in ("verilator", "icarus"):
        for n in N_ALL:
            res = simulate(R, d, sim, "cold", n, pf)
            r = res["cold_us"][0]
            try:
                if r[1] == "nolock":
                    # the design's result, not the bench's failure: the time waited stands as a
                    # lower bound and fails the row
                    cold[sim][n] = float(r[2])
                    nolock.append((sim, n))
                    res["_fails"] = 0
                else:
                    cold[sim][n] = float(r[1])
            except (ValueError, IndexError):
                R.fail("%s: unreadable cold_us line %r" % (res["_name"], r))
            counted(res)
        for case, n in scen:
            if sim == "icarus" and case in ICARUS_SKIP:
                continue
            res = simulate(R, d, sim, case, n, pf)
            counted(res)
            if case == "drift":
                fig["%s_drift_rc_min" % sim] = int(res["drift_rc_min"][0][0])
                fig["%s_drift_rc_max" % sim] = int(res["drift_rc_max"][0][0])
                fig["%s_drift_lost_cycles" % sim] = int(res["drift_lost_cycles"][0][0])
            if case == "jump" and "jump_drop_cycles" in res:
                fig["%s_jump_drop_cycles" % sim] = int(res["jump_drop_cycles"][0][0])
            if case == "refloss" and "holdover_ppm" in res:
                fig["%s_holdover_ppm" % sim] = float(res["holdover_ppm"][0][0])

    # the clock-stop flops' delay at both ends of its window
    try:
        lo, hi = retain_window(P)
    except (KeyError, ValueError) as e:
        R.fail("clock-stop window: %s" % e)
    fig["retain_window_lo_ps"], fig["retain_window_hi_ps"] = lo, hi
    for end, t_cq in (("lo", lo), ("hi", hi)):
        for case, n in WINDOW_CASES:
            res = simulate(R, d, "verilator", case, n, pf, ["+retain_cq=%.3f" % t_cq], tag="retain_" + end)
            counted(res, "retain_%s_%s_n%d" % (end, case, n))

    # acquisition from either sign of phase error at landings 3..12
    acq = []
    for n in N_TRANSFER:
        res = simulate(R, d, "verilator", "acq", n, pf)
        counted(res)
        try:
            acq += [(n, int(r[0]), float(r[1]), int(r[3])) for r in res.get("acq_run", [])]
        except (ValueError, IndexError):
            R.fail("%s: unreadable acq_run lines" % res["_name"])
        if len(res.get("acq_run", [])) != ACQ_RUNS:
            R.fail("%s: %d acquisition runs, %d expected" % (res["_name"], len(res.get("acq_run", [])), ACQ_RUNS))
    try:
        fig.update(acq_summary(acq))
    except ValueError as e:
        R.fail("acquisition sweep: %s" % e)

    # jitter transfer (Verilator): sinusoidal reference phase modulation, the noise sources on
    # ("all": the row's figure) and, informative, off ("quiet") and without the DACs ("nodacs")
    runs = [("quiet", pf, PM_AMP_PS)] + [(lab, f_, PM_AMP_NOISE_PS) for lab, f_ in noisy]
    bw, h_all, tf_fails = {}, {}, {}
    for lab, pfile, amp in runs:
        for n in (N_TRANSFER if lab != "nodacs" else (8,)):
            key = (lab, n)
            ef = os.path.join(d, "edges_%s_n%d.txt" % (lab, n))
            res = simulate(R, d, "verilator", "transfer", n, pfile, ["+edges=%s" % ef, "+amp=%g" % amp],
                           tag=lab)
            tf_fails[key] = res["_fails"]
            inv_total += res["_inv"]
            if lab != "quiet":
                fig["invariant_failures_noise_%s_n%d" % (lab, n)] = res["_inv"]
            if res["_fails"]:
                print("# %s: %d failed checks (lock lost under modulation)" % (res["_name"], res["_fails"]))
            fig["transfer_%s_n%d_case_failures" % (lab, n)] = res["_fails"]
            try:
                segs = edge_segments(ef)
                fm = [sg[0] for sg in segs]
                h = [transfer_from_edges(sg) for sg in segs]
                hdb = [20 * math.log10(abs(x)) if abs(x) > 0 else -300.0 for x in h]
                for f_, v in zip(fm, hdb):
                    fig["transfer_%s_n%d_%gmhz_db" % (lab, n, f_ / 1e6)] = v
                bw[key] = bandwidth_3db(fm, hdb)
                h_all[key] = (fm, h)
                fig["bandwidth_%s_mhz_n%d" % (lab, n)] = bw[key] / 1e6
            except (ValueError, OSError) as e:
                print("# transfer (%s) N = %d: %s" % (lab, n, e))
                bw[key] = None

    # cold start: the worst N, each simulator
    worst = {}
    for sim in cold:
        try:
            worst[sim] = cold_start_time(cold[sim], N_ALL)
        except ValueError as e:
            worst[sim] = None
            notes.append("cold start (%s): %s" % (sim, e))
        for n in N_ALL:
            if cold[sim].get(n) is not None:
                fig["%s_cold_start_us_n%d" % (sim, n)] = cold[sim][n]
    fig["_inv_total"] = inv_total
    fig["_cold"] = worst
    fig["_nolock"] = nolock
    fig["_bw"] = {n: bw.get(("all", n)) for n in N_TRANSFER} if noisy else {n: None for n in N_TRANSFER}
    fig["_h"] = h_all
    fig["_tf_fails"] = tf_fails
    return fig, notes


def acq_summary(runs, limit=30):
    """The acquisition sweep's figures from its runs [(N, landing, start phase ps, lock cycle)]:
    runs, late runs (lock after cycle limit), the worst cycle, late runs by the start's sign."""
    if not runs:
        raise ValueError("no acquisition runs")
    for r in runs:
        if len(r) != 4 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in r) or r[3] < 0 \
                or r[2] == 0:
            raise ValueError("garbled acquisition run %r" % (r,))
    late = [r for r in runs if r[3] > limit]
    return {"acq_runs": len(runs), "acq_late_runs": len(late), "acq_worst_cycle": max(r[3] for r in runs),
            "acq_div_late_late_runs": sum(1 for r in late if r[2] > 0),
            "acq_div_early_late_runs": sum(1 for r in late if r[2] < 0)}


def retain_window(P):
    """The window of fb's rise to clk_retain (ps) inside which the retention stage releases on a
    high fbx at 4.5 GHz: after the outbuf copy's rise, before fb falls; 1 ps inside each end."""
    lo = P["outbuf_rise_ps"] + 1.0
    hi = P["ring_duty"] * 1e3 / 4.5 - 1.0
    if not (math.isfinite(lo) and math.isfinite(hi) and 0 < lo < hi):
        raise ValueError("retention window %.3g to %.3g ps" % (lo, hi))
    return lo, hi


def jitter_sources(R, log=lambda m: print("# jitter sources: %s" % m)):
    """The noise sources of model/jitter_budget.py at N = 8 (an estimate; open loop, ngspice at
    the corner), before the model loop: its spectra, and the model's noise parameters from them.
    One N only, to keep the bench's time: N = 8, where the budget's tt runs gave the larger
    figure (33.9 ps against 23.8 at N = 15, at tt)."""
    sys.path.insert(0, os.path.join(R.root, "model"))
    try:
        import jitter_budget
    except Exception as e:   # noqa: BLE001
        return None, None, "model/jitter_budget.py does not import: %s" % e
    n = 8
    try:
        res = jitter_budget.estimate(os.path.join(R.run, "jitter_n%d" % n), R.header, R.netlist, R.vdd, n,
                                     loop_transfer=None, log=log)
    except Exception as e:   # noqa: BLE001
        return None, None, "jitter budget at N = %d: %s" % (n, e)
    try:
        sp = res["spectra"]
        f = np.asarray(sp["f"], float)
        ring_y, dacs_y = np.asarray(sp["ring_y"], float), np.asarray(sp["dacs_y"], float)
        ref_edge = res["ref_edge_rms_fs"]
        f0 = res["f0_ghz"] * 1e9
    except (KeyError, TypeError) as e:
        return None, None, "jitter budget at N = %d: no %s in its result" % (n, e)
    try:
        par = noise_params(f, ring_y, dacs_y, ref_edge, f0)
    except (ValueError, KeyError) as e:
        return None, None, "noise parameters: %s" % e
    return res, par, None


def noise_params(f, ring_y, dacs_y, ref_edge_fs, f0, f_at=NOISE_FM):
    """The model's noise parameters from the budget's sources: white frequency noise S_y [1/Hz]
    at f_at -> rms period jitter sqrt(S_y T0 / 2) at f0 (ring_am scales it by sqrt(T / T0));
    reference (refbuf, bbpd) and divider: rms per edge [fs]. {"all": ..., "nodacs": ...}"""
    f = np.asarray(f, float)
    ys = [np.asarray(y, float) for y in (ring_y, dacs_y)]
    if len(f) < 2 or any(len(y) != len(f) for y in ys) or not np.all(f > 0) or not f[0] <= f_at <= f[-1] \
            or not all(np.all(np.isfinite(y)) and np.all(y >= 0) for y in ys) or not f0 > 0:
        raise ValueError("spectra garbled, or %.3g Hz outside them" % f_at)
    at = lambda y: float(np.exp(np.interp(math.log(f_at), np.log(f), np.log(y + 1e-300))))
    sig = [float(ref_edge_fs[k]) for k in ("refbuf", "bbpd", "divider")]
    if not all(math.isfinite(x) and x >= 0 for x in sig):
        raise ValueError("reference edge noise garbled: %r" % sig)
    par = {"all": {"ring_rj_ps": 1e12 * math.sqrt((at(ys[0]) + at(ys[1])) / f0 / 2), "ring_rj_ghz": f0 / 1e9,
                   "ref_rj_ps": 1e-3 * math.hypot(sig[0], sig[1]), "div_rj_ps": 1e-3 * sig[2]}}
    par["nodacs"] = dict(par["all"], ring_rj_ps=1e12 * math.sqrt(at(ys[0]) / f0 / 2))
    return par


def jitter_combine(R, res, h_all, key):
    """rj_ps: the budget's source spectra through the loop's transfer measured here (key)."""
    sys.path.insert(0, os.path.join(R.root, "model"))
    import jitter_budget
    if key not in h_all:
        return None, "no jitter transfer measured (%s, N = %d)" % key
    fm, h = h_all[key]
    fm, h = list(fm), list(h)
    if not fm or fm[-1] >= 1.5e8:
        return None, "jitter transfer %s has no points or reaches past 150 MHz" % (key,)
    # measured 0.5 to 128 MHz; at 10 kHz the loop's integrator makes H = 1 (not simulated); at
    # 150 MHz the last measured point rolled off as 1/f (first order, not simulated)
    lt = {"f": [1e4] + fm + [1.5e8], "H": [1 + 0j] + h + [h[-1] * fm[-1] / 1.5e8]}
    print("# jitter transfer for the budget (%s, N = %d): measured %.3g..%.3g MHz, H = 1 assumed at 10 kHz, "
          "1/f roll-off assumed to 150 MHz" % (key[0], key[1], fm[0] / 1e6, fm[-1] / 1e6))
    sp = res["spectra"]
    f = np.asarray(sp["f"], float)
    try:
        hh, note = jitter_budget.loop_h(lt, f)
        var = jitter_budget.output_variances(
            f, {"ring": np.asarray(sp["ring_y"]), "dacs": np.asarray(sp["dacs_y"])},
            {"bbpd_refbuf": np.asarray(sp["bbpd_refbuf_x"]), "divider": np.asarray(sp["divider_x"])}, hh)
    except Exception as e:   # noqa: BLE001
        return None, "jitter budget: %s" % e
    for k_ in sorted(var):
        print("rj_%s_ps = %.4g" % (k_, math.sqrt(var[k_]) * 1e12))
    return math.sqrt(sum(var.values())) * 1e12, None


def main():
    sys.stdout.reconfigure(line_buffering=True)
    ap = argparse.ArgumentParser()
    ap.add_argument("--params-only", metavar="FILE")
    args = ap.parse_args()
    # under signoff (model/params/generate.py): the characterisation alone, params.txt in the run folder
    only = os.environ.get("MODEL_CHARACTERISE_ONLY", "") == "1"
    t0 = time.time()
    R = Run("model")
    R.setup()
    P, info = characterise(R)
    for k in sorted(info):
        print("%s = %.6g" % (k, info[k]))
    pf = os.path.join(R.run, "params.txt")
    write_params(pf, P, R.corner, "corner %s, SIGNOFF_DIR %s" % (R.corner, R.run))
    print("characterisation_s = %.0f" % (time.time() - t0))
    if args.params_only:
        shutil.copy(pf, args.params_only)
    if args.params_only or only:
        print("# characterisation only: no model loop, no jitter sources")
        return
    t1 = time.time()
    jout = jitter_sources(R)
    jres, jpar, why_j = jout
    noisy = []
    if jres is not None:
        for lab in ("all", "nodacs"):
            for k_ in sorted(jpar[lab]):
                print("noise_%s_%s = %.4g" % (lab, k_, jpar[lab][k_]))
            f_ = os.path.join(R.run, "params_noise_%s.txt" % lab)
            write_params(f_, dict(P, **jpar[lab]), R.corner, "corner %s, SIGNOFF_DIR %s, noise sources on (%s)"
                         % (R.corner, R.run, lab))
            noisy.append((lab, f_))
    print("jitter_sources_s = %.0f" % (time.time() - t1))
    t1 = time.time()
    fig, notes = model_loop(R, pf, noisy, P)
    problems = list(notes)
    if why_j:
        problems.append("noise sources not characterised: %s" % why_j)
    for k in sorted(fig):
        if not k.startswith("_"):
            v = fig[k]
            print("%s = %s" % (k, ("%d" % v) if isinstance(v, int) else ("%.5g" % v)))
    w = fig["_cold"]
    if all(w.get(s_) for s_ in ("verilator", "icarus")):
        t_c = max(w["verilator"][0], w["icarus"][0])
        print("cold_start_worst_n = %d" % (w["verilator"][1] if w["verilator"][0] >= w["icarus"][0] else w["icarus"][1]))
        if fig["_nolock"]:
            print("# cold start: no lock within 3000 reference cycles (%s): cold_start_us is the time waited, "
                  "a lower bound" % ", ".join("%s N = %d" % x for x in fig["_nolock"]))
        print("cold_start_us = %.4f" % t_c)
    else:
        problems.append("cold_start_us not measured: a cold start did not lock")
    # bandwidth_mhz: only where the loop held lock through every modulation with its noise on;
    # otherwise not printed (the row then fails as not measured) and said here
    bws = [b for b in fig["_bw"].values()]
    held = all(fig["_tf_fails"].get(("all", n)) == 0 for n in N_TRANSFER)
    if bws and all(b is not None for b in bws) and held:
        print("bandwidth_mhz = %.4f" % (max(bws) / 1e6))
    elif not noisy:
        problems.append("bandwidth_mhz not measured: no noise sources")
    else:
        print("# bandwidth_mhz NOT MEASURED: with its noise sources on the model loop %s (N = %s); "
              "bandwidth_all_mhz_n* above are of runs that did not hold lock"
              % ("lost lock under modulation" if not held else "gave no -3 dB point",
                 ", ".join(str(n) for n in N_TRANSFER)))
    print("# model loop: Verilator and Icarus: cold start N = 8..15, jump, refloss, stop, nchange, sleep; "
          "Verilator only: drift, stop and nchange at both ends of the clock-stop window, acquisition "
          "(acq_*), all with the noise sources at 0; jitter transfer (Verilator, N = %s) with the noise "
          "sources on (all: ring and DACs, reference, divider; %g ps of reference phase modulation) for "
          "bandwidth_mhz, and informative without the DACs' noise (nodacs) and with none (quiet, %g ps); "
          "invariant_failures counts every one of these runs"
          % (", ".join(str(n) for n in N_TRANSFER), PM_AMP_NOISE_PS, PM_AMP_PS))
    print("invariant_failures = %d" % fig["_inv_total"])
    print("model_loop_s = %.0f" % (time.time() - t1))
    rj, why = None, why_j or "no noise sources"
    if jres is not None:
        key = ("all", 8) if held else ("quiet", 8)
        rj, why = jitter_combine(R, jres, fig["_h"], key)
    if rj is not None:
        print("# rj_ps: an ESTIMATE (model/jitter_budget.py's sources with the loop's transfer measured here, %s)"
              % ("noise sources on" if held else "noise sources at 0: the loop did not hold lock with them on"))
        print("rj_ps = %.4g" % rj)
    else:
        problems.append("rj_ps not measured: %s" % why)
    print("run_time_s = %.0f" % (time.time() - t0))
    if problems:
        R.fail("; ".join(problems))


if __name__ == "__main__":
    main()
