import os
import subprocess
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
    {'tt', 'ss', 'ff'}} from rtl/saatick_pkg.sv (the delays: an estimate from the kit's Liberty,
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
        elif ln.startswith("PKG N "):
            c["k_s"][int(f[2])] = int(f[4])
            c["D"][int(f[2])] = int(f[6]) / 256.0
    if "W" not in c or len(c["k_s"]) != 8:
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
        r, b, word, preset, err = map(int, fin[0].split()[1:])
        return {"steps": steps, "rng": r, "band": b, "word": word / 256.0,
                "preset": preset / 256.0, "error": bool(err)}
    raise SearchError("searchrtl: no result after %d runs" % max_runs)


if __name__ == "__main__":
    import time
    # self-check on a made-up monotonic ring: f = 2.2 GHz x range x (1 + 0.004 (band - 128))
    # x (1 + 0.001 count), start latency 230 ps plus the logic's estimate
    c = constants()
    print("constants:", c)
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
        print("N = %d: rng %d band %d word %.3f preset %.3f landing %.3f error %s, %d steps, %.2f s"
              % (n, r, b, res["word"], res["preset"], land, res["error"], len(res["steps"]), dt))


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
