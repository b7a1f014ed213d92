#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, HERE)

F_REF = 300e6
T_REF_PS = 1e12 / F_REF
N = 8                       # the slower carrier: fewer time points a reference cycle
STEPS = (("phase", 30e-12), ("freq", 1e-3))
AT = 48                     # loop cycle of the first stepped reference edge: at tt the lock flag
                            # rose at cycle 19 from the preset, the integral 0.3 unit below its
                            # level and bb held till about cycle 40
PRE = 8                     # tracking-lock cycles before the step: the responses' origin
SETTLE = 16                 # cycles before the step with at least MIN_CHG sign changes of bb: the
MIN_CHG = 2                 # integral at its level (a ramp holds bb; the limit cycle at ss_hot has
                            # runs of 4)
CYCLES = 64                 # the specification's window after the step
WINDOW = 4                  # the specification's sliding mean


# ---------------------------------------------------------------- measurements
def sliding_mean(x, w):
    x = np.asarray(x, float)
    if x.ndim != 1 or len(x) < w or w < 1 or not np.all(np.isfinite(x)):
        raise ValueError("record shorter than the window or not finite")
    return np.convolve(x, np.ones(w) / w, mode="valid")


def match_error_pct(model, trans, step, window=WINDOW, cycles=CYCLES):
    """The specification's match error: over `cycles` cycles after the step, the largest gap
    between the two per-cycle responses, each a sliding mean over `window` cycles, in percent of
    the step."""
    a = np.asarray(model, float)[:cycles]
    b = np.asarray(trans, float)[:cycles]
    if len(a) < cycles or len(b) < cycles:
        raise ValueError("responses shorter than %d cycles (%d, %d)" % (cycles, len(a), len(b)))
    if not step or not math.isfinite(step):
        raise ValueError("step is zero or not finite")
    g = np.abs(sliding_mean(a, window) - sliding_mean(b, window))
    return float(100 * g.max() / abs(step))


def worst_window(model, trans, window=WINDOW, cycles=CYCLES):
    """First cycle of the window with the largest gap (where the match error comes from)."""
    g = np.abs(sliding_mean(np.asarray(model, float)[:cycles], window)
               - sliding_mean(np.asarray(trans, float)[:cycles], window))
    return int(np.argmax(g))


def model_step_log(path):
    """The model's match log (tb_model, case match): per ref_clk rise k, the phase error (ps,
    nearest div rise minus the ref_clk rise, NaN where none within half a period) and the
    integral (units), gear and lock after the update at rise k, and k0, the first shifted rise.
    The log prints integ, gear and lock at each rise before that rise's update, so the state
    after rise k is the line of rise k + 1 (the last rise has none and is dropped)."""
    c, d, s = [], [], None
    with open(path) as f:
        for line in f:
            p = line.split()
            if not p:
                continue
            try:
                if p[0] == "c" and len(p) == 5:
                    c.append((float(p[1]), int(p[2]) / 256.0, int(p[3]), int(p[4])))
                elif p[0] == "d" and len(p) == 2:
                    d.append(float(p[1]))
                elif p[0] == "s" and len(p) == 2:
                    s = float(p[1])
                elif p[0] == "r" and len(p) == 3:
                    pass
                else:
                    raise ValueError
            except ValueError:
                raise ValueError("unparsed line in %s: %r" % (path, line[:40]))
    if s is None or len(c) < 2 or not d:
        raise ValueError("%s: no step mark, ref_clk or div edges" % path)
    c = np.array(c)
    d = np.array(d)
    if np.any(np.diff(c[:, 0]) <= 0):
        raise ValueError("%s: ref_clk times do not increase" % path)
    later = np.nonzero(c[:, 0] > s)[0]
    if not len(later):
        raise ValueError("%s: no ref_clk rise after the step mark" % path)
    pe = []
    for x in c[:, 0]:
        near = d[np.abs(d - x) < T_REF_PS / 2]
        pe.append(near[0] - x if len(near) == 1 else float("nan"))
    return (np.array(pe[:-1]), c[1:, 1], c[1:, 2].astype(int), c[1:, 3].astype(int), int(later[0]))


def responses(pe, integ, k0, pre=PRE, cycles=CYCLES):
    """Phase error and integral from the step on, against their means over the `pre` cycles
    before it."""
    pe = np.asarray(pe, float)
    integ = np.asarray(integ, float)
    if k0 < pre or len(pe) < k0 + cycles or len(integ) < k0 + cycles:
        raise ValueError("record too short around the step (%d before, %d after)" % (k0, min(len(pe), len(integ)) - k0))
    base_p, base_i = pe[k0 - pre:k0], integ[k0 - pre:k0]
    if not (np.all(np.isfinite(base_p)) and np.all(np.isfinite(base_i))):
        raise ValueError("phase error or integral not finite before the step")
    return pe[k0:k0 + cycles] - base_p.mean(), integ[k0:k0 + cycles] - base_i.mean()


def integral_move(ri, window=WINDOW):
    """The integral's total move over the window: the mean of its last `window` cycles against
    the origin; a frequency step up must move it up."""
    x = np.asarray(ri, float)
    if len(x) < window or not np.all(np.isfinite(x[-window:])):
        raise ValueError("integral response shorter than %d cycles or not finite" % window)
    m = float(np.mean(x[-window:]))
    if not m > 0:
        raise ValueError("the integral did not move up (%.4g units) on a frequency step up" % m)
    return m


def calibrated(P, f_err_pct):
    """The model's parameters with the ring's frequencies scaled so that the model gives the
    whole transistor chain's frequency at the match code (f_err_pct: model against chain)."""
    if not math.isfinite(f_err_pct) or abs(f_err_pct) >= 5:
        raise ValueError("model against chain %r %%: not a calibration" % f_err_pct)
    s = 1 / (1 + f_err_pct / 100)
    Q = dict(P)
    keys = [k for k in P if re.match(r"ring_f\d+_ghz$", k)]
    if not keys:
        raise ValueError("no ring_f<j>_ghz in the parameters")
    for k in keys:
        Q[k] = P[k] * s
    return Q


def bb_changes(integ, k0, pre=PRE):
    """Sign changes of bb over the `pre` cycles before k0, from the integral's steps (one step a
    cycle toward bb in tracking)."""
    x = np.asarray(integ, float)
    if k0 < pre + 1 or len(x) < k0 or not np.all(np.isfinite(x[k0 - pre - 1:k0])):
        raise ValueError("integral record too short or not finite before the step")
    s = np.sign(np.diff(x[k0 - pre - 1:k0]))
    s = s[s != 0]
    return int(np.sum(s[1:] != s[:-1]))


def held(flags, k0, pre=PRE):
    """True when every flag over the `pre` cycles before k0 is set."""
    f = np.asarray(flags)
    return k0 >= pre and len(f) >= k0 and bool(np.all(f[k0 - pre:k0] == 1))


# ---------------------------------------------------------------- bench
def build(R, M):
    srcs = [os.path.join(R.root, "model", f) for f in M.MODEL_FILES] + \
        [os.path.join(R.root, "rtl", f) for f in M.RTL_FILES] + [os.path.join(M.DECKS, "tb_model.sv")]
    for f in srcs:
        if not os.path.isfile(f):
            R.fail("missing source %s" % f)
    d = os.path.join(R.run, "sim")
    os.makedirs(d, exist_ok=True)
    env = dict(os.environ, HOME=d, TMPDIR="/tmp")
    r = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                        "-I" + os.path.join(R.root, "model"), "--top-module", "tb_model", "--Mdir",
                        os.path.join(d, "vl"), "-o", "tb_model"] + srcs, capture_output=True, text=True, env=env)
    with open(os.path.join(d, "verilator_build.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(os.path.join(d, "vl", "tb_model")):
        R.fail("Verilator build failed (sim/verilator_build.log)")
    return d


def model_steps(R, M, d, pf, tag=""):
    fail = R.fail
    if tag:
        def fail(msg):
            raise ValueError(msg)
    out = {}
    for kind, _ in STEPS:
        ef = os.path.join(d, "match_%s%s.txt" % (kind, tag))
        res = M.simulate(R, d, "verilator", "match", N, pf, ["+step=%s" % kind, "+edges=%s" % ef])
        if res["_fails"]:
            fail("the model's %s-step run failed its checks (sim/%s.log)" % (kind, res["_name"]))
        try:
            pe, integ, gear, lock, k0 = model_step_log(ef)
        except ValueError as e:
            fail("model, %s step: %s" % (kind, e))
        if not (held(gear, k0) and held(lock, k0)):
            fail("model, %s step: not in tracking lock over the %d cycles before the step" % (kind, PRE))
        if bb_changes(integ, k0, SETTLE) < MIN_CHG:
            fail("model, %s step: bb changed sign %d times over the %d cycles before the step"
                   % (kind, bb_changes(integ, k0, SETTLE), SETTLE))
        out[kind] = (pe, integ, gear, lock, k0)
    return out


def model_codes(M, P, count):
    """The range, band and count (0..15) at which the model gives N x 300 MHz with the count
    nearest `count`."""
    f_t = N * F_REF
    best = None
    for r in range(4):
        for b in range(256):
            f0, f15 = M.model_f(P, (r, b, 0)), M.model_f(P, (r, b, 15))
            if f0 <= f_t <= f15:
                k = 15 * math.log(f_t / f0) / math.log(f15 / f0)
                if best is None or abs(k - count) < abs(best[2] - count):
                    best = (r, b, k)
    if best is None:
        raise ValueError("no model code gives %.2f GHz" % (f_t / 1e9))
    return best


def chain_count(R, M, P, tl, rng, band, k):
    """The count at which the whole transistor chain gives N x 300 MHz on range rng and band
    (two chain runs at the loop's step, at the counts either side of the model's k), and the
    model's frequency against the chain's at the lower count (percent)."""
    f_t = N * F_REF
    kf = int(min(max(math.floor(k), 0), 14))
    jobs = [("mchain_r%db%d_%d" % (rng, band, c), "chain.sp",
             {"rngc": rng, "bandc": band, "cnt": c, "rcc": 128, "vddrun": R.vdd, "temprun": R.temp,
              "tstop": 30e-12 + 12 / f_t, "tmax": tl.tmax, "thold": 0.0}) for c in (kf, kf + 1)]
    _, holds = M.spice_held(R, jobs)
    fk = []
    for name, _, par in jobs:
        a = R.wave(name, "chain.txt", 2, par["tstop"] + holds[name])
        a = a[a[:, 0] > holds[name]]
        e = M.crossings(a[:, 0], a[:, 1], R.vdd / 2)
        try:
            fk.append(1.0 / M.period_from_edges(e, 2, len(e) - 3))
        except ValueError as ex:
            R.fail("%s: %s" % (name, ex))
    k_chain = kf + (f_t - fk[0]) / (fk[1] - fk[0])
    if not 0 <= k_chain <= 15:
        R.fail("the whole chain lands at count %.2f at range %d band %d" % (k_chain, rng, band))
    return k_chain, 100 * (M.model_f(P, (rng, band, kf)) / fk[0] - 1)


def trans_step(tl, codes, lat, kind, size, phase0, tag):
    """The transistor loop from the preset codes and phase0, the step at loop cycle AT, CYCLES
    cycles on: per cycle from cycle 0, the phase error (ps), and the integral (units), lock and
    gear sampled half a cycle after each ref_clk rise."""
    import loopmeas
    cycles = AT + CYCLES
    t, w, t0, _ = tl.loop(codes, lat, cycles, step=(AT, kind, size), phase0=phase0, tag=tag)
    r = loopmeas.crossings(t, w["ref_clk"], tl.vdd / 2)
    r = r[r > t0 - 0.5 / F_REF][:cycles]
    if len(r) < cycles:
        raise loopmeas.MeasError("%d ref_clk edges from cycle 0, %d needed" % (len(r), cycles))
    d = loopmeas.crossings(t, w["div"], tl.vdd / 2)
    tm = r + 0.5 / F_REF
    pe = loopmeas.phase_errors(r, d, 1 / F_REF) * 1e12
    return (pe, np.interp(tm, t, w["integ"]), (np.interp(tm, t, w["gear"]) > tl.vdd / 2).astype(int),
            (np.interp(tm, t, w["lock"]) > tl.vdd / 2).astype(int))


def compare(R, kind, size, mod, mod_u, lock_int_m, pe_t, int_t, gear_t):
    """The figure of one step (printed with where it comes from) and the per-cycle record."""
    lock_int_t = float(np.mean(int_t[AT - PRE:AT]))
    print("match_%s_trans_lock_integral = %.4g" % (kind, lock_int_t))
    if abs(lock_int_t - lock_int_m) > 1.0:
        R.fail("%s step: the model locks at integral %.3f, the transistors at %.3f: not the same codes"
               % (kind, lock_int_m, lock_int_t))
    try:
        rp_t, ri_t = responses(pe_t, int_t, AT)
        ref = size * 1e12 if kind == "phase" else integral_move(ri_t)
        if kind == "freq":
            print("freq_step_integral_move_units = %.4g" % ref)
        res = {}
        for tag, m in (("", mod), ("_uncal", mod_u)):
            if m is None:
                continue
            pe_m, int_m, gear_m, _, k0 = m[kind]
            rp_m, ri_m = responses(pe_m, int_m, k0)
            a, b = (rp_m, rp_t) if kind == "phase" else (ri_m, ri_t)
            res[tag] = (match_error_pct(a, b, ref), worst_window(a, b), rp_m, ri_m, gear_m[k0:k0 + CYCLES])
    except ValueError as e:
        R.fail("%s step: %s" % (kind, e))
    err, ww, rp_m, ri_m, gm = res[""]
    fb_m = [c for c in range(CYCLES) if not gm[c]]
    fb_t = [c for c in range(CYCLES) if not gear_t[AT + c]]
    print("match_%s_fallback_cycle_model = %s" % (kind, fb_m[0] if fb_m else "none"))
    print("match_%s_fallback_cycle_trans = %s" % (kind, fb_t[0] if fb_t else "none"))
    print("match_%s_worst_window = %d" % (kind, ww))
    print("match_%s_err_pct = %.4g" % (kind, err))
    if "_uncal" in res:
        print("match_%s_err_pct_uncalibrated = %.4g" % (kind, res["_uncal"][0]))
    with open(os.path.join(R.run, "match_%s_cycles.txt" % kind), "w") as f:
        f.write("cycle model_pe_ps trans_pe_ps model_int trans_int model_gear trans_gear\n")
        for c in range(CYCLES):
            f.write("%d %.3f %.3f %.5f %.5f %d %d\n" % (c, rp_m[c], rp_t[c], ri_m[c], ri_t[c], gm[c],
                                                        gear_t[AT + c]))
    return err


def main():
    sys.stdout.reconfigure(line_buffering=True)
    import model as M
    import transloop
    import loopmeas
    t_start = time.time()
    M.NPROC = 1
    R = M.Run("match")
    R.setup()
    P, info = M.characterise(R)
    for k in ("chain_model_err_pct", "chain_f_ghz"):
        print("%s = %.5g" % (k, info[k]))
    print("characterisation_s = %.0f" % (time.time() - t_start))

    tl = transloop.TransLoop(R.root, R.header, R.netlist, os.path.join(R.run, "trans"), R.corner, R.vdd, N)
    try:
        print("# %s" % tl.setup())
    except transloop.SimError as e:
        R.fail("transistor deck: %s" % e)
    try:
        rng, band, k_model = model_codes(M, P, 7.5)
    except ValueError as e:
        R.fail(str(e))
    k_chain, f_err = chain_count(R, M, P, tl, rng, band, k_model)
    print("match_model_count = %.4g" % k_model)
    print("match_chain_count = %.4g" % k_chain)
    print("match_model_f_err_pct = %.4g" % f_err)
    # the model's ring scaled to the whole chain's frequency at that code, so that both loops
    # lock alike (doc/failures/match-step-instant.md); the model as characterised is run too and
    # printed apart
    try:
        Pc = calibrated(P, f_err)
    except ValueError as e:
        R.fail("calibration: %s" % e)
    pf = os.path.join(R.run, "params.txt")
    pfc = os.path.join(R.run, "params_match.txt")
    M.write_params(pf, P, R.corner, "corner %s, SIGNOFF_DIR %s" % (R.corner, R.run))
    M.write_params(pfc, Pc, R.corner, "corner %s, SIGNOFF_DIR %s, ring scaled to the chain by %.5g" %
                   (R.corner, R.run, Pc["ring_f0_ghz"] / P["ring_f0_ghz"]))
    t1 = time.time()
    d = build(R, M)
    mod = model_steps(R, M, d, pfc)
    try:
        mod_u = model_steps(R, M, d, pf, "_uncal")
    except ValueError as e:
        mod_u = None
        print("# the model as characterised (not calibrated): %s" % e)
    print("model_s = %.0f" % (time.time() - t1))
    pe_m, int_m, _, _, k0 = mod["phase"]
    phase0 = float(np.mean(pe_m[k0 - PRE:k0])) * 1e-12
    lock_int_m = float(np.mean(int_m[k0 - PRE:k0]))
    print("match_model_lock_integral = %.4g" % lock_int_m)
    # the model's own lock codes (its band search's): the code whose count at N x 300 MHz is the
    # lock integral plus prop_s's mean; the transistors are preset there
    unit = P["therm_c15_pct"] / 15
    k_lock = lock_int_m + 0.5 * Pc["prop_s_pct"] / unit
    try:
        r1, b1, k1 = model_codes(M, Pc, k_lock)
    except ValueError as e:
        R.fail(str(e))
    if abs(k1 - k_lock) > 0.5:
        R.fail("no model code locks at count %.3f (nearest %.3f at range %d band %d)" % (k_lock, k1, r1, b1))
    if (r1, b1) != (rng, band):
        rng, band = r1, b1
        k_chain, f_err1 = chain_count(R, M, Pc, tl, rng, band, k1)
        print("match_chain_count_lock_band = %.4g" % k_chain)
        print("match_model_f_err_pct_lock_band = %.4g" % f_err1)
    print("match_range = %d" % rng)
    print("match_band = %d" % band)
    # the preset: the whole chain's count less the proportional units' mean (bb high half the
    # cycles: prop_s in tracking, prop_l too in acquisition), at the model's lock phase
    k_pre = k_chain - 0.5 * (P["prop_s_pct"] + P["prop_l_pct"]) / unit
    codes = {"rng": rng, "band": band, "therm": min(max(round(k_pre * 16) / 16.0, 0.0), 15.9375)}
    print("match_preset_integral = %.4g" % codes["therm"])
    print("match_preset_phase_ps = %.4g" % (phase0 * 1e12))
    try:
        lat = tl.latency(dict(codes, therm=int(math.floor(codes["therm"]))), tag="mlat")
    except (transloop.SimError, loopmeas.MeasError) as e:
        R.fail("latency run: %s" % e)
    print("# transistor deck ready, %.0f s" % (time.time() - t_start))

    figs = {}
    for kind, size in STEPS:
        t2 = time.time()
        try:
            pe_t, int_t, gear_t, lock_t = trans_step(tl, codes, lat, kind, size, phase0, "match_%s" % kind)
        except (transloop.SimError, loopmeas.MeasError) as e:
            R.fail("transistors, %s step: %s" % (kind, e))
        print("match_%s_trans_s = %.0f" % (kind, time.time() - t2))
        first = [c for c in range(len(lock_t)) if lock_t[c] and gear_t[c]]
        print("match_%s_trans_lock_cycle = %s" % (kind, first[0] if first else "none"))
        if not (held(gear_t, AT) and held(lock_t, AT)):
            R.fail("transistors, %s step: not in tracking lock over the %d cycles before the step at cycle %d"
                   % (kind, PRE, AT))
        nchg = bb_changes(int_t, AT, SETTLE)
        print("match_%s_trans_bb_changes_before = %d" % (kind, nchg))
        if nchg < MIN_CHG:
            R.fail("transistors, %s step: bb changed sign %d times over the %d cycles before the step at "
                   "cycle %d: the integral not yet at its level" % (kind, nchg, SETTLE, AT))
        figs[kind] = compare(R, kind, size, mod, mod_u, lock_int_m, pe_t, int_t, gear_t)
    print("match_tmax_ps = %.3g" % (tl.tmax * 1e12))
    print("match_transistor_sim_s = %.0f" % tl.sim_s)
    print("phase_step_err_pct = %.4g" % figs["phase"])
    print("freq_step_err_pct = %.4g" % figs["freq"])
    print("run_time_s = %.0f" % (time.time() - t_start))


if __name__ == "__main__":
    main()
