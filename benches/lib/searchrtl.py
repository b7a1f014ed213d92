import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
RTL = os.path.normpath(os.path.join(HERE, "..", "..", "rtl"))
SRCS = ["saatick_pkg.sv", "bandsearch.sv", "tb_search.sv"]


class SearchError(RuntimeError):
    pass


def _build(workdir):
    vvp = os.path.join(workdir, "tb_search.vvp")
    if not os.path.isfile(vvp):
        os.makedirs(workdir, exist_ok=True)
        r = subprocess.run(["iverilog", "-g2012", "-s", "tb_search", "-o", vvp] +
                           [os.path.join(RTL, s) for s in SRCS], capture_output=True, text=True)
        if r.returncode != 0 or not os.path.isfile(vvp):
            raise SearchError("searchrtl: Icarus build failed: %s" % (r.stderr.strip() or r.stdout.strip()))
    return vvp


def _run(vvp, n, table, workdir):
    dec = os.path.join(workdir, "decisions_n%d.txt" % n)
    with open(dec, "w") as f:
        for (r, b, word, w), d in sorted(table.items()):
            f.write("%d %d %d %d %d\n" % (r, b, word, w, int(bool(d))))
    r = subprocess.run(["vvp", "-n", vvp, "+n=%d" % n, "+dec=%s" % dec], capture_output=True,
                       text=True, cwd=workdir)
    if r.returncode != 0:
        raise SearchError("searchrtl: vvp failed: %s" % r.stderr.strip())
    return r.stdout.splitlines()


_CONST = {}


def constants(workdir=None):
    """{'W', 'W_FINE', 'SETTLE', 'k_s': {N: count}, 'D': {N: units}, 'logic_delay_ps':
    {'tt', 'ss', 'ff'}, 'ACQ_BELOW', 'G_LO', 'G_HI' (units), 'G_MOVES'} from rtl/saatick_pkg.sv (the delays: an estimate from the kit's Liberty,
    rtl/logic_delay.py, until the routed flow carries them)."""
    key = workdir or ""
    if key in _CONST:
        return _CONST[key]
    wd = workdir or tempfile.mkdtemp(prefix="searchrtl_")
    lines = _run(_build(wd), 8, {}, wd)
    c = {"k_s": {}, "D": {}}
    for ln in lines:
        f = ln.split()
        if ln.startswith("PKG W "):
            c["W"], c["W_FINE"], c["SETTLE"] = int(f[2]), int(f[4]), int(f[6])
            c["logic_delay_ps"] = {"tt": float(f[8]), "ss": float(f[10]), "ff": float(f[12])}
        elif ln.startswith("PKG G "):
            c["ACQ_BELOW"], c["G_MOVES"] = int(f[3]) / 256.0, int(f[5])
            c["G_LO"], c["G_HI"] = int(f[7]) / 256.0, int(f[9]) / 256.0
        elif ln.startswith("PKG N "):
            c["k_s"][int(f[2])] = int(f[4])
            c["D"][int(f[2])] = int(f[6]) / 256.0
    if "W" not in c or "G_MOVES" not in c or len(c["k_s"]) != 8:
        raise SearchError("searchrtl: the harness printed no package constants")
    _CONST[key] = c
    return c


def run_search(n, decide, params=None, workdir=None, max_runs=40):
    """The RTL's band search (rtl/bandsearch.sv in Icarus, rtl/tb_search.sv) for N = n, each
    step's `reached` answered by decide(rng, band, count, w): True when div's w-th rising edge
    after the restart edge comes before reference edge w after the release (the caller computes
    it from the ring's frequency at those codes, the start latency delta(N) and the logic's delay,
    constants()["logic_delay_ps"]). w = W in the range and band steps, W_FINE in the fine steps;
    count is the thermometer word the loop filter holds in the step (units with fraction: k_s(N)
    in the range and band steps, the trial word in the fine steps, its fraction dithered by the
    delta-sigma and exact in the mean over any 16 cycles). The search re-runs with the growing
    decision table until it needs no new answer (deterministic; one Icarus build per folder).
    Returns a dict:
      steps  [(step, rng, band, count, w, decision)] in order (count in units, with fraction)
      rng, band      the codes the search leaves (held under retention)
      word   the fine steps' result (units): the threshold count lies in [word, word + 1/8)
      preset the integral the loop starts from (units, 4.8): word + 1/16 - D(N) + ACQ_BIAS
      error  True when no band was found (range exhausted at either end): output held low
      guard  the landing guard's band moves (0 to G_MOVES), each one band toward the middle
    params: unused keys are ignored ('workdir' may be given there too)."""
    if not 8 <= n <= 15:
        raise SearchError("searchrtl: N = %r outside 8..15" % (n,))
    wd = workdir or (params or {}).get("workdir") or tempfile.mkdtemp(prefix="searchrtl_")
    vvp = _build(wd)
    table = {}
    for _ in range(max_runs):
        lines = _run(vvp, n, table, wd)
        need = [ln for ln in lines if ln.startswith("NEED ")]
        fin = [ln for ln in lines if ln.startswith("FINAL ")]
        if need:
            r, b, word, w = map(int, need[0].split()[1:])
            table[(r, b, word, w)] = bool(decide(r, b, word / 256.0, w))
            continue
        if not fin:
            raise SearchError("searchrtl: the search ended without a result: %s" % " | ".join(lines[-3:]))
        steps = []
        for ln in lines:
            if ln.startswith("STEP "):
                i, r, b, word, w, d = map(int, ln.split()[1:])
                steps.append((i, r, b, word / 256.0, w, bool(d)))
        f = fin[0].split()[1:]
        if len(f) != 6:
            raise SearchError("searchrtl: the harness's result line has %d fields, 6 expected: %s" % (len(f), fin[0]))
        r, b, word, preset, err, moves = map(int, f)
        return {"steps": steps, "rng": r, "band": b, "word": word / 256.0,
                "preset": preset / 256.0, "error": bool(err), "guard": moves}
    raise SearchError("searchrtl: no result after %d runs" % max_runs)


def _guard_checks(c):
    """The landing guard on a made-up threshold table: thr(x) = thr0 - s (x - x0) units, x = 104 rng
    + band, reached <=> min(count, 15) > thr (the thermometer saturates at 15); D at the codes is the
    package's own (DOFF + the corner share), so the word + 1/16 - D the search sees is the landing
    (a word at 15 or above: 15 + SAT_UP). Returns the result lines."""
    out = []

    def case(name, n, x0, thr0, s, moves, land_lo, land_hi):
        res = run_search(n, lambda r, b, k, w: min(k, 15.0) > thr0 - s * (104 * r + b - x0))
        x = 104 * res["rng"] + res["band"]
        thr = thr0 - s * (x - x0)
        land = res["preset"] + c["ACQ_BELOW"] if res["preset"] > 0 else None  # the start, plus ACQ_BELOW
        nreal = len(res["steps"])
        ok = (res["guard"] == moves and not res["error"] and nreal <= 19 + moves
              and land is not None and land_lo <= land <= land_hi
              and (abs(res["word"] - thr) < 0.126 if thr < 15 else res["word"] >= 15))
        out.append("%s: %s: N = %d, codes %d -> %d (rng %d band %d), %d guard moves, %d steps simulated, word %.3f "
                   "(threshold %.3f), landing %s" % ("pass" if ok else "FAIL", name, n, x0, x, res["rng"], res["band"],
                                                      res["guard"], nreal, res["word"], thr,
                                                      "%.3f" % land if land is not None else "below 0"))

    ks = c["k_s"]
    # tt-like: the landing near 9.5, no move
    case("no move", 8, 88, ks[8] + 2.17, 4.0, 0, 8.5, 10.0)
    # ss-like N = 15, band steps of 2.3 units: the band found lands about -1.3, two bands down 3.4
    case("low, two moves", 15, 422, ks[15] + 0.3, 2.3, 2, 3.0, 4.5)
    # the same with steps of 3.5 units: two bands down the word saturates at count 15, the start
    # SAT_UP above the bound (landing near 5.7, start bound 3.5 + 1.5)
    case("low, saturated", 15, 422, ks[15] + 0.3, 3.5, 2, 4.5, 5.5)
    # the same with band steps of 4 units: one move, landing about 2.7 + 4 - ... above 3
    case("low, one move", 15, 422, ks[15] + 0.8, 4.0, 1, 3.0, 5.0)
    # a carry step of 10 units at N = 8, ff-like codes: the word saturates, one band up lands near 5.5
    case("high", 8, 55, ks[8] + 7.0, 10.0, 1, 4.0, 7.0)
    # a landing of 3.4 units: inside the guard's window, no move
    case("inside", 15, 400, ks[15] + 3.5, 4.0, 0, 3.0, 4.0)
    return out


if __name__ == "__main__":
    import time
    c = constants()
    print("constants:", c)
    lines = _guard_checks(c)
    for ln in lines:
        print(ln)
    # a made-up monotonic ring: f = 2.2 GHz x range x (1 + 0.004 (band - 128)) x (1 + 0.001 count),
    # start latency 230 ps plus the logic's estimate
    T = 1 / 300e6
    rf = (1.0, 1.25, 1.55, 1.95)

    def f(r, b, k):
        return 2.2e9 * rf[r] * (1 + 0.004 * (b - 128)) * (1 + 0.001 * k)

    for n in (8, 15):
        dl = 230e-12 + c["logic_delay_ps"]["tt"] * 1e-12
        t0 = time.time()
        res = run_search(n, lambda r, b, k, w: dl + w * n / f(r, b, k) < w * T)
        dt = time.time() - t0
        r, b = res["rng"], res["band"]
        land = ((n * 300e6) / f(r, b, 0) - 1) / 0.001
        print("made-up ring N = %d: rng %d band %d word %.3f preset %.3f landing %.3f error %s guard %s, %d steps, "
              "%.2f s" % (n, r, b, res["word"], res["preset"], land, res["error"], res["guard"], len(res["steps"]), dt))
    nf = sum(1 for ln in lines if not ln.startswith("pass"))
    print("search: %d passed, %d failed" % (len(lines) - nf, nf))
    sys.exit(1 if nf else 0)


def k_s(n):
    """The thermometer count the range and band steps hold at N = n (rtl/saatick_pkg.sv)."""
    return constants()["k_s"][n]


def search(n, reached, workdir=None):
    """run_search with a decision on codes: reached((rng, band, count)) -> bool, the window
    being W (= W_FINE in this revision; the result's 'w' gives it). Returns rng, band, therm (the
    fine steps' word, units), preset (the loop's start, units), err, trace [((rng, band, count),
    decision)], w, d_logic (s, TT estimate), source."""
    c = constants(workdir)
    if c["W"] != c["W_FINE"]:
        raise SearchError("searchrtl.search: W %d and W_FINE %d differ; use run_search with the window"
                          % (c["W"], c["W_FINE"]))
    res = run_search(n, lambda r, b, k, w: reached((r, b, k)), workdir=workdir)
    return {"rng": res["rng"], "band": res["band"], "therm": res["word"], "preset": res["preset"],
            "err": res["error"], "trace": [((r, b, k), d) for _, r, b, k, _, d in res["steps"]],
            "w": c["W"], "d_logic": c["logic_delay_ps"]["tt"] * 1e-12,
            "source": "RTL rtl/bandsearch.sv through benches/lib/searchrtl.py"}


def __getattr__(name):
    """W, W_FINE, D_LOGIC (s, TT) and D_LOGIC_CORNER ({'tt', 'ss', 'ff'}, s) from the RTL."""
    c = constants()
    if name in ("W", "W_FINE", "SETTLE"):
        return c[name]
    if name == "D_LOGIC":
        return c["logic_delay_ps"]["tt"] * 1e-12
    if name == "D_LOGIC_CORNER":
        return {k: v * 1e-12 for k, v in c["logic_delay_ps"].items()}
    raise AttributeError(name)
