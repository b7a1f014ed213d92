#!/usr/bin/env python3
"""tuning: range and landing rows of saatick (f_min_ghz, f_max_ghz, code_min, code_max) at one corner."""
import json
import math
import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402
import searchcodes as sc  # noqa: E402
from searchcodes import F_REF, FIXED, HI, LO, NS, T_REF, Curve, Unmeasured, landing  # noqa: E402

SEEDS = [("nominal", None)] + [("s%d" % n, n) for n in range(101, 109)]
N_DELTA = (8, 11, 15)          # restart-latency runs, the seeds' threshold points
N_CHECK = (9, 12, 15)          # whole-chain checks at the landing codes
PER_SEED = 2                   # periods averaged at a seed's thresholds (nominal: 4; the difference is printed)
THERM_NOM = (0, 15)            # thermometer counts taken at each nominal landing, with the bracket and k_s
BAND_PLOT = (0, 64, 128, 192, 255)
# a range or band decision closer than this to its threshold (relative f) lies within the operating
# points' own spread (KLU against Sparse: ictrl 2.5e-5 apart): its landing may move by a band step
NEAR = 3e-5
# TUNING_SAMPLES=nominal leaves the seeds out (make search-tables: the tables need the nominal only)
ONLY_NOMINAL = os.environ.get("TUNING_SAMPLES", "") == "nominal"
NEAR_LOG = []
T_START = time.time()


def say(s):
    print(s)
    sys.stdout.flush()


def need(vals):
    for v in vals:
        if isinstance(v, Unmeasured):
            raise v
    return vals


def therm_points(ops, code_of, counts):
    return dict(zip(counts, [v[0] for v in ops.get([code_of(k) for k in counts])]))


def land(n, rng, band, fc, th, ops):
    """Landing at (rng, band) from the counts taken in th ({count: ictrl}), with more counts taken until
    two adjacent ones bracket N x 300 MHz; unreachable when it lies outside f(0)..f(15) at that band."""
    target = n * F_REF

    def take(ks):
        th.update(therm_points(ops, lambda c: (rng, band, c), [k for k in ks if k not in th]))
    if not th:
        take([0, 15])
    for _ in range(20):
        fk = {k: fc(i) for k, i in th.items()}
        code = landing(fk, target)
        if code is not None:
            lo = min(14, int(math.floor(code)))
            if lo in th and lo + 1 in th:
                return code, None
            take([lo, lo + 1])
            continue
        ks = sorted(fk)
        end = 0 if target < fk[ks[0]] else 15
        if end in fk:
            return None, "N x 300 MHz lies %s f at rng %d band %d (f at count %d: %.4f GHz)%s" % (
                "below" if end == 0 else "above", rng, band, end, fc(th[end]) / 1e9,
                ": the oscillator cannot reach N" if (rng, band) in ((0, 0), (3, 255)) else ": the search's band misses")
        take([end])
    raise Unmeasured("N = %d: the thermometer bracket was not found" % n)


def main():
    B = benchenv.Bench("tuning")
    try:
        sim = sc.Sim(B.root, B.header, B.netlist, B.run, B.corner, B.vdd, say)
    except Unmeasured as e:
        B.fail(str(e))
    try:
        rule = sc.Rule(B.corner, os.path.join(B.run, "searchrtl"))
    except Unmeasured as e:
        B.fail(str(e))
    ks = rule.ks
    say("# tuning at corner %s, cells as in cells/ (rcdac %s); search: %s, W = %d, logic delays %.1f ps%s"
        % (B.corner, "present, at 128" if sim.rcdac else "absent", rule.source, rule.w, rule.d_logic * 1e12,
           " (an estimate: the flow does not route them yet)" if rule.rtl else ""))
    for n in NS:
        say("ks_N%d = %d" % (n, ks[n]))
    results, failed = {}, []
    nom = None
    for name, seed in (SEEDS[:1] if ONLY_NOMINAL else SEEDS):
        t0 = time.time()
        p0 = (sim.n_ops, sim.t_ops, sum(sim.tran_level), sim.t_tran, sim.t_search)
        try:
            if seed is None:
                nom = results[name] = measure_nominal(sim, rule)
            else:
                if nom is None:
                    raise Unmeasured("the nominal netlist was not measured, so the seed's curve cannot be built")
                results[name] = measure_seed(sim, rule, name, seed, nom)
        except Exception as e:  # Unmeasured, or a fault of this script: the sample fails, the others go on
            why = str(e) if isinstance(e, Unmeasured) else "%s: %s" % (type(e).__name__, e)
            failed.append("%s: %s" % (name, why))
            results[name] = None
            say("# %s: NOT MEASURED: %s" % (name, why))
            continue
        r = results[name]
        say("# %s: f_min %.4f GHz, f_max %.4f GHz, landing (rng/band/code) %s, %.0f s" % (
            name, r["f_min"] / 1e9, r["f_max"] / 1e9, " ".join(
                "N%d:%s/%s/%s" % (n, x["rng"], x["band"], "%.2f" % x["code"] if x["code"] is not None else x["status"])
                for n, x in sorted(r["res"].items())), time.time() - t0))
        say("# %s: operating points %d in %.0f s, transients %d in %.0f s, search logic %.0f s" % (
            name, sim.n_ops - p0[0], sim.t_ops - p0[1], sum(sim.tran_level) - p0[2], sim.t_tran - p0[3],
            sim.t_search - p0[4]))
    report(sim, rule, results, failed)
    if failed:
        print("tuning: FAIL: %d sample(s) or N not measured: %s" % (len(failed), "; ".join(failed)), file=sys.stderr)
        sys.exit(1)


def measure_nominal(sim, rule):
    ops = sc.OpServer(sim, None, "nominal")
    try:
        return _nominal(sim, rule, ops)
    finally:
        ops.close()


def _nominal(sim, rule, ops):
    (i_min, _), (i_max, _), (i_fx, _), (i_f0, _) = ops.get([LO, HI, FIXED, FIXED[:2] + (0,)])
    g = (i_fx / i_f0 - 1) / FIXED[2]
    if not i_max > i_min:
        raise Unmeasured("ictrl at the highest codes (%.4g A) is not above the lowest (%.4g A)" % (i_max, i_min))
    # S2: the lowest, middle and highest codes on the whole chain; then the codes near the thresholds
    # of N = 8, 11, 15 that a search on those three points finds, and of the other N from all six
    pts, f_lo, f_fx, f_hi = sc.first_curve(sim, ops, None, "nominal_c")
    near = sc.near_codes(rule, ops, Curve(pts), N_DELTA, g)
    rest = [n for n in NS if n not in N_DELTA]
    runs = {}
    for tag, ns in (("nominal_l", N_DELTA), ("nominal_m", rest)):
        if tag == "nominal_m":
            near.update(sc.near_codes(rule, ops, Curve(pts), ns, g))
        p, r = sc.chain_points(sim, ops, None, tag, [dict(code=near[n], fest=rule.fstar(n, sc.DELTA_GUESS),
                                                          skip=sc.SETTLE, per=sc.PER, keep=True, margin=sc.MARGIN_FIT)
                                                     for n in ns])
        pts += p
        runs.update({n: (pi, ri) for n, pi, ri in zip(ns, p, r)})
    curve = Curve(pts)
    fstar = {n: rule.fstar(n, sc.DELTA_GUESS) for n in NS}
    # the seeds' shorter average (PER_SEED periods) against PER on the same nominal runs
    dev = [sc.period_avg(r[2], sc.SETTLE, sc.PER) / sc.period_avg(r[2], sc.SETTLE, PER_SEED) - 1
           for _, r in runs.values()]
    say("per_seed_err_max_pct = %.4f" % (100 * max(dev, key=abs)))
    # S4: restart latency and f under retention at the codes of N = 8, 11, 15, against f released at
    # the same codes
    d = need(sc.restart_runs(sim, "nominal_d", [(n, near[n], runs[n][0][1]) for n in N_DELTA]))
    meas = {n: (x[1], x[0], (1.0 / x[1]) / runs[n][0][1] - 1.0, x[2]) for n, x in zip(N_DELTA, d)}
    # delta and the retention shift piecewise linear in T_vco through N = 8, 11, 15; the middle point's
    # distance from the straight line through the outer two is printed (the bend the fit follows)
    tvs = sorted((meas[n][0], meas[n][1], meas[n][2]) for n in N_DELTA)
    delta, shift = {}, {}
    for n in NS:
        tv = 1.0 / fstar[n]
        k = 0 if tv <= tvs[1][0] else 1
        (t0_, d0, s0), (t1, d1, s1) = tvs[k], tvs[k + 1]
        delta[n] = d0 + (d1 - d0) * (tv - t0_) / (t1 - t0_)
        shift[n] = s0 + (s1 - s0) * (tv - t0_) / (t1 - t0_)
    for n in N_DELTA:
        say("delta_meas_N%d_ps = %.2f" % (n, meas[n][1] * 1e12))
        say("restart_edge_N%d_ps = %.2f" % (n, meas[n][3] * 1e12))
        say("f_retain_shift_N%d_pct = %.4f" % (n, 100 * meas[n][2]))
    (ta, da, sa), (tm, dm, sm), (tb, db, sb) = tvs
    say("delta_bend_N%d_ps = %.3f" % (N_DELTA[1], (dm - (da + (db - da) * (tm - ta) / (tb - ta))) * 1e12))
    say("shift_bend_N%d_pct = %.4f" % (N_DELTA[1], 100 * (sm - (sa + (sb - sa) * (tm - ta) / (tb - ta)))))
    res = search_all(sim, rule, ops, curve, delta, shift, g, name="nominal")
    # S3: counts 0, 5, 10, 15, k_s and the landing's bracket (the plot interpolates between them), the band
    # step, the plot's band grid
    ex = [v[0] for v in ops.get([(rg, b, 0) for rg in range(4) for b in BAND_PLOT])]
    for n in NS:
        x = res[n]
        if x["status"] == "searched" and x["err"]:
            x.update(status="unreachable", why="the search ended with its error flag (no band reaches N; output held)")
        if x["status"] != "searched":
            continue
        try:
            th = therm_points(ops, lambda k: (x["rng"], x["band"], k), sorted(set(THERM_NOM + (rule.ks[n],))))
            x["code"], x["why"] = land(n, x["rng"], x["band"], curve.f, th, ops)
            x["status"] = "landed" if x["code"] is not None else "unreachable"
            fm = {k: curve.f(i) for k, i in th.items()}
            x["u"] = (fm[15] - fm[0]) / 15 / (n * F_REF)
            x["lin_units"] = max(abs(fm[k] - fm[0] - k * (fm[15] - fm[0]) / 15) for k in fm) / (x["u"] * n * F_REF)
            km = sorted(fm)
            x["fk"] = []
            for k in range(16):  # the plot's curve: linear between the counts taken
                a = max(c for c in km if c <= k)
                b = min(c for c in km if c >= k)
                x["fk"].append(fm[a] if a == b else fm[a] + (fm[b] - fm[a]) * (k - a) / (b - a))
            x["fk_meas"] = fm
            if x["band"] < 255:
                up = ops.get([(x["rng"], x["band"] + 1, rule.ks[n])])[0][0]
                x["step"] = (curve.f(up) / fm[rule.ks[n]] - 1) / x["u"]
        except Unmeasured as e:
            x.update(code=None, status="not measured", why="landing: %s" % e)
    for n in NS:
        x = res[n]
        if "u" not in x:
            continue
        say("u_N%d_pct = %.4f" % (n, 100 * x["u"]))
        say("therm_nonlin_N%d_units = %.3f" % (n, x["lin_units"]))  # over the counts taken
        if "step" in x:
            say("band_step_N%d_units = %.2f" % (n, x["step"]))
        d_u = ((delta[n] + rule.d_logic) / (rule.w * T_REF) - shift[n]) / x["u"]  # D(N) with the logic's delays
        say("preset_offset_N%d_units = %.3f" % (n, d_u))
        say("landing_floor_N%d = %.3f" % (n, rule.ks[n] - d_u))
        say("# search table row N = %d: delta %.1f ps (ring and divider only), s %+.3f %%, u %.4f %%, D %.3f units"
            " with the logic's %.0f ps"
            % (n, delta[n] * 1e12, 100 * shift[n], 100 * x["u"], d_u, rule.d_logic * 1e12))
    # S5: the whole chain at the landing codes of N = 9, 12, 15 against the curve between its points
    chk = [n for n in N_CHECK if res[n]["code"] is not None]
    codes = {}
    for n in chk:
        km = sorted(res[n]["fk_meas"])
        codes[n] = (res[n]["rng"], res[n]["band"], min(km, key=lambda k: abs(k - res[n]["code"])))
    fd = sc.freq_runs(sim, None, "nominal_x", [dict(code=codes[n], fest=0.97 * res[n]["fk_meas"][codes[n][2]],
                                                    skip=sc.SETTLE, per=sc.PER, margin=sc.MARGIN_FIT) for n in chk])
    errs = []
    for n, v in zip(chk, fd):
        if isinstance(v, Unmeasured):
            say("# direct check N = %d NOT MEASURED: %s" % (n, v))
            errs.append(None)
            continue
        fi = res[n]["fk_meas"][codes[n][2]]
        say("f_direct_N%d_ghz = %.5f" % (n, v[1] / 1e9))
        say("f_interp_N%d_ghz = %.5f" % (n, fi / 1e9))
        errs.append((fi / v[1] - 1, (fi / v[1] - 1) / res[n]["u"]))
    if errs and None not in errs and len(chk) == len(N_CHECK):
        e = max(errs, key=lambda x: abs(x[0]))
        say("interp_err_max_pct = %.4f" % (100 * e[0]))
        say("interp_err_max_units = %.3f" % e[1])
    else:
        say("# interp_err_max: not measured (a direct check did not run or an N did not land)")
    return dict(res=res, f_min=f_lo, f_max=f_hi, f_fixed=f_fx, curve=curve, pts=pts, delta=delta, shift=shift,
                fstar=fstar, near=near, f_code={near[n]: runs[n][0][1] for n in NS}, ex=[curve.f(i) for i in ex], ex_ictrl=ex,
                offset={n: ((delta[n] + rule.d_logic) / (rule.w * T_REF) - shift[n]) / res[n]["u"]
                        for n in NS if "u" in res[n]})


def search_all(sim, rule, ops, curve, delta, shift, g, seed_curve=None, name=""):
    # the fine steps (words other than k_s) from ictrl at k_s times 1 + g per unit (g: this sample's
    # relative step of one count at rng 1 band 128): the rows take rng and band only, from range and
    # band steps that take an operating point at every code (the loop bench's search takes one at
    # every word)
    c = seed_curve or curve
    oracle = sc.Oracle(ops, lambda n, i: c.f(c.clamp(i)) * (1 + shift[n]), delta, rule.d_logic, rule.ks, g)
    res = {}
    for n in NS:
        try:
            s = rule.search(n, oracle)
            res[n] = dict(rng=s["rng"], band=s["band"], therm=s["therm"], err=bool(s.get("err")),
                          preset=s.get("preset"), code=None, status="searched")
        except Unmeasured as e:
            res[n] = dict(rng=None, band=None, code=None, status="not measured", why="search: %s" % e)
    steps = sorted(oracle.steps, key=lambda x: abs(x[3]))
    if steps:
        n, c, w, rel = steps[0]
        say("# %s: closest range or band decision %+.1e of f from its threshold (N = %d, rng %d band %d, W %d)"
            % (name, rel, n, c[0], c[1], w))
    for n, c, w, rel in (x for x in steps if abs(x[3]) < NEAR):
        NEAR_LOG.append((name, n))
        say("# %s: N = %d, rng %d band %d decided %+.1e of f from its threshold, within the operating points'"
            " spread" % (name, n, c[0], c[1], rel))
    return res


def measure_seed(sim, rule, name, seed, nom):
    ops = sc.OpServer(sim, seed, name)
    try:
        return _seed(sim, rule, name, seed, nom, ops)
    finally:
        ops.close()


def _seed(sim, rule, name, seed, nom, ops):
    nc = nom["curve"]
    (i_min, _), (i_max, _), (i_fx, _), (i_f0, _) = ops.get([LO, HI, FIXED, FIXED[:2] + (0,)])
    g = (i_fx / i_f0 - 1) / FIXED[2]
    # S2: the lowest and highest codes and the nominal netlist's codes near the thresholds of N = 8,
    # 11, 15, on the whole chain; run lengths from the nominal f at the same codes
    codes = [LO] + [nom["near"][n] for n in N_DELTA] + [HI]
    fn = dict(nom["f_code"])
    fn.update({LO: nom["f_min"], HI: nom["f_max"]})
    items = [dict(code=c, fest=0.9 * fn[c], skip=sc.SETTLE_END if c in (LO, HI) else sc.SETTLE,
                  per=sc.PER_END if c in (LO, HI) else PER_SEED, margin=sc.MARGIN_FIT) for c in codes]
    sp, _ = sc.chain_points(sim, ops, seed, name + "_c", items)
    # the seed's ratio to the nominal curve at its points inside the nominal data, linear in log
    # ictrl between them and held beyond; the nominal points inside the seed's own range, times that
    # ratio, give the curve its shape between the seed's points
    lo_n, hi_n = nc.pts[0][0], nc.pts[-1][0]
    rpts = sorted((math.log(i), f / nc.f(i)) for i, f in sp if lo_n <= i <= hi_n)
    if len(rpts) < 2:
        raise Unmeasured("fewer than two of the seed's points lie inside the nominal curve")
    mid = [(math.log(i), f / nc.f(i)) for i, f in sp[1:4]]
    (xa, ra), (xm, rm), (xb, rb) = mid
    say("# %s: f ratio to nominal near the thresholds of N = 8, 11, 15: %.5f %.5f %.5f" % (name, ra, rm, rb))
    say("seed_ratio_mid_dev_%s_pct = %.4f" % (name, 100 * (rm / (ra + (rb - ra) * (xm - xa) / (xb - xa)) - 1)))

    def ratio(i):
        x = min(max(math.log(i), rpts[0][0]), rpts[-1][0])
        k = 0
        while k < len(rpts) - 2 and x > rpts[k + 1][0]:
            k += 1
        (x0, r0), (x1, r1) = rpts[k], rpts[k + 1]
        return r0 + (r1 - r0) * (x - x0) / (x1 - x0)
    got = [p[0] for p in sp]
    inner = [(i, f * ratio(i)) for i, f in nom["pts"] if i_min < i < i_max
             and all(abs(math.log(i / c)) > 2e-3 for c in got)]
    curve = Curve(sp + inner)
    res = search_all(sim, rule, ops, nc, nom["delta"], nom["shift"], g, curve, name=name)
    for n in NS:
        x = res[n]
        if x["status"] == "searched" and x["err"]:
            x.update(status="unreachable", why="the search ended with its error flag (no band reaches N; output held)")
        if x["status"] != "searched":
            continue
        try:
            # the two counts around the landing that the search's point at (rng, band, k_s) predicts with
            # the nominal unit (or 0.1 % where the nominal N did not land), widened until they bracket it
            i_ks = ops.get([(x["rng"], x["band"], rule.ks[n])])[0][0]
            u = nom["res"][n].get("u", 1e-3)
            k0 = int(math.floor(rule.ks[n] - (curve.f(i_ks) / (n * F_REF) - 1) / u))
            kk = sorted(set([min(14, max(0, k0)), min(14, max(0, k0)) + 1, rule.ks[n]]))
            th = therm_points(ops, lambda k: (x["rng"], x["band"], k), kk)
            x["code"], x["why"] = land(n, x["rng"], x["band"], curve.f, th, ops)
            x["status"] = "landed" if x["code"] is not None else "unreachable"
        except Unmeasured as e:
            x.update(code=None, status="not measured", why="landing: %s" % e)
    return dict(res=res, f_min=sp[0][1], f_max=sp[-1][1], f_fixed=curve.f(i_fx))


def figures(done, n_samples):
    """The judged figures from the measured samples ({sample: {f_min, f_max, f_fixed, res: {n: {code}}}}):
    f_min_ghz (highest f at the lowest codes), f_max_ghz (lowest at the highest), code_min, code_max
    (over every sample and N). A figure is left out, with the reason, when a sample was not measured
    or, for the codes, when a landing is unreachable (code None)."""
    out = []
    if len(done) != n_samples:
        return [("# f_min_ghz, f_max_ghz, code_min, code_max: not printed: %d of %d samples not measured"
                 % (n_samples - len(done), n_samples), None)]
    ff = [r["f_fixed"] for r in done.values()]
    out += [("f_fixed_seed_min_ghz", "%.5f" % (sc.worst(ff, False) / 1e9)),
            ("f_fixed_seed_max_ghz", "%.5f" % (sc.worst(ff, True) / 1e9)),
            ("f_min_ghz", "%.5f" % (sc.worst([r["f_min"] for r in done.values()], True) / 1e9)),
            ("f_max_ghz", "%.5f" % (sc.worst([r["f_max"] for r in done.values()], False) / 1e9))]
    codes = [r["res"][n]["code"] for r in done.values() for n in sorted(r["res"])]
    if None in codes:
        out.append(("# code_min, code_max: not printed: %d landing(s) unreachable or not measured"
                    % codes.count(None), None))
    else:
        out += [("code_min", "%.3f" % sc.worst(codes, False)), ("code_max", "%.3f" % sc.worst(codes, True))]
    return out


def tree_commit(root):
    """HEAD of the tree the bench runs on, marked when cells/, rtl/ or benches/ differ from it."""
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short=7", "HEAD"], capture_output=True,
                              text=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", root, "status", "--porcelain", "--", "cells", "rtl", "benches"],
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        return "unknown"
    return (head or "unknown") + (" with changes" if dirty else "")


def report(sim, rule, results, failed):
    done = {s: r for s, r in results.items() if r is not None}
    allm = len(done) == len(SEEDS)
    if ONLY_NOMINAL:
        say("# TUNING_SAMPLES=nominal: the seeds were not run, so the rows' figures are not printed")
    unreach = [(s, n, r["res"][n]["why"]) for s, r in done.items() for n in NS if r["res"][n]["status"] == "unreachable"]
    for s, n, why in unreach:
        say("# %s N = %d: UNREACHABLE: %s" % (s, n, why))
    for s, r in done.items():
        for n in NS:
            if r["res"][n]["status"] == "not measured":
                say("# %s N = %d: NOT MEASURED: %s" % (s, n, r["res"][n]["why"]))
                failed.append("%s N = %d: %s" % (s, n, r["res"][n]["why"]))
    nom = done.get("nominal")
    if nom:
        for n in NS:
            r0 = nom["res"][n]
            if r0["rng"] is None:
                continue
            say("landing_N%d_rng = %d" % (n, r0["rng"]))
            say("landing_N%d_band = %d" % (n, r0["band"]))
            if r0["code"] is not None:
                say("landing_N%d_code = %.3f" % (n, r0["code"]))

            codes = [r["res"][n]["code"] for r in done.values()]
            if allm and None not in codes:
                say("landing_N%d_code_lo = %.3f" % (n, min(codes)))
                say("landing_N%d_code_hi = %.3f" % (n, max(codes)))
        say("f_fixed_code = %d%03d%02d" % FIXED)
        say("f_fixed_ghz = %.5f" % (nom["f_fixed"] / 1e9))
        say("f_min_nominal_ghz = %.5f" % (nom["f_min"] / 1e9))
        say("f_max_nominal_ghz = %.5f" % (nom["f_max"] / 1e9))
        steps = [nom["res"][n]["step"] for n in NS if "step" in nom["res"][n]]
        if steps:
            say("band_step_nominal_max_units = %.2f" % max(steps))
    for name, value in figures(done, len(SEEDS)):
        say("%s = %s" % (name, value) if not name.startswith("#") else name)
    say("landings_unreachable = %d" % len(unreach))
    say("search_decisions_near = %d" % len(NEAR_LOG))
    say("samples_not_measured = %d" % (len(SEEDS) - len(done)))
    say("dc_ops = %d" % sim.n_ops)
    say("dc_ops_fallback = %d" % sum(sim.op_fallback[1:]))
    say("dc_ops_stray = %d" % sim.op_stray)
    say("tran_runs = %d" % sum(sim.tran_level))
    say("tran_fallback_shunt = %d" % sum(sim.tran_level[1:-1]))
    say("tran_fallback_klu = %d" % sim.tran_level[-2])
    say("tran_fallback_uic = %d" % sim.tran_level[-1])
    say("chain_op_dev_max_pct = %.4f" % (100 * sim.op_dev))  # ictrl read by the transients against the .op's
    if nom and all("fk" in nom["res"][n] for n in NS):
        js = dict(corner=sim.corner, vdd=sim.vdd, ks={str(n): rule.ks[n] for n in NS}, band_plot=BAND_PLOT,
                  band_sweep={str(rg): nom["ex"][rg * len(BAND_PLOT):(rg + 1) * len(BAND_PLOT)] for rg in range(4)},
                  landing={str(n): dict(rng=nom["res"][n]["rng"], band=nom["res"][n]["band"],
                                        code=nom["res"][n]["code"], f_therm=nom["res"][n]["fk"]) for n in NS},
                  f_ictrl=sorted(nom["pts"]), delta_ps={str(n): nom["delta"][n] * 1e12 for n in NS},
                  seeds={s: {str(n): r["res"][n]["code"] for n in NS} for s, r in done.items()},
                  search=rule.source, commit=tree_commit(sim.root), w=rule.w, d_logic_ps=rule.d_logic * 1e12, band_grid_ictrl=nom["ex_ictrl"],
                  table={str(n): dict(rng=nom["res"][n]["rng"], band=nom["res"][n]["band"],
                                      offset=nom["offset"].get(n), u_pct=100 * nom["res"][n].get("u", float("nan")),
                                      step=nom["res"][n].get("step"), delta_ps=nom["delta"][n] * 1e12,
                                      shift_pct=100 * nom["shift"][n], k_s=rule.ks[n]) for n in NS})
        with open(os.path.join(sim.run, "tuning.json"), "w") as f:
            json.dump(js, f, indent=1)
    say("run_time_s = %.1f" % (time.time() - T_START))
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    say("cpu_time_s = %.1f" % sum(r.ru_utime + r.ru_stime for r in ru))


if __name__ == "__main__":
    main()
