#!/usr/bin/env python3
import json
import math
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402
import loopmeas  # noqa: E402
import transloop  # noqa: E402

CYCLES = loopmeas.RUN_CYCLES


def nmul_from_env(B):
    try:
        n = float(B.env("SIGNOFF_NMUL"))
    except ValueError:
        B.fail("SIGNOFF_NMUL=%r is not a number" % os.environ.get("SIGNOFF_NMUL"))
    if n != int(n) or not 8 <= n <= 15:
        B.fail("N = %s is outside 8..15" % os.environ.get("SIGNOFF_NMUL"))
    return int(n)


def tmax_from_env(B):
    # make lock-step only
    v = os.environ.get("LOOP_TMAX")
    if not v:
        return None
    try:
        x = float(v)
    except ValueError:
        B.fail("LOOP_TMAX=%r is not a number" % v)
    if not 0.1e-12 <= x <= 10e-12:
        B.fail("LOOP_TMAX=%g s lies outside 0.1 to 10 ps" % x)
    return x


def search_codes(B, n, tmax, log):
    import searchcodes
    # the search's ring at the loop's own step: the same numerical ring as the loop run
    searchcodes.TMAX = tmax
    try:
        c = searchcodes.loop_codes(n, B.root, B.header, B.netlist, os.path.join(B.run, "search"),
                                   B.corner, B.vdd, log=log)
    except searchcodes.Unmeasured as e:
        B.fail("band search: %s" % e)
    if c.get("err"):
        B.fail("band search: no band reaches N = %d at this corner (search error)" % n)
    for k in ("rng", "band", "therm"):
        if c.get(k) is None:
            B.fail("band search: no %s in its result" % k)
    # the loop starts from the integral preset the search leaves (units), else its word
    c["start"] = c["preset"] if c.get("preset") is not None else c["therm"]
    return c


def steps(paths):
    """make lock-step (review 3-2): the loop's landing at each max step, from the runs' lock.json;
    exits non-zero unless every run locked and the landings lie within 0.1 unit of the smallest
    step's."""
    runs = []
    for p in paths:
        try:
            with open(p) as f:
                d = json.load(f)
            lc = d["figures"]["lock_cycle"]
            x = loopmeas.landing(d["integral"], d["lock"], d["tracking"])
        except (OSError, ValueError, KeyError) as e:
            print("# %s: %s" % (p, e))
            runs.append((None, p, None, None, None, None, None))
            continue
        rc = d.get("rc")
        pr = d.get("preset") or {}
        runs.append((d["tmax_ps"], p, lc, x, rc[-1] if rc else None, (pr.get("rng"), pr.get("band")), pr.get("landing")))
    ok = all(r[0] is not None for r in runs) and len(runs) >= 2
    good = [r for r in runs if r[0] is not None]
    if not good:
        print("lock_step: no run could be read")
        sys.exit(1)
    ref = min(good, key=lambda r: r[0])
    for tm, p, lc, x, rc, codes, sl in sorted(good, key=lambda r: r[0]):
        print("max step %.2f ps: rng %s band %s (search landing %s), lock_cycle %s, loop landing %.3f units, "
              "rc at the end %s, moved %+.3f units against %.2f ps" % (
                  tm, codes[0], codes[1], "?" if sl is None else "%.3f" % sl, lc, x,
                  "?" if rc is None else "%.0f" % rc, x - ref[3], ref[0]))
        if abs(x - ref[3]) >= 0.1:
            ok = False
        if codes != ref[5]:
            print("# the search chose other codes than at %.2f ps: the landings are on other bands" % ref[0])
            ok = False
        if rc is not None and ref[4] is not None and round(rc) != round(ref[4]):
            print("# the recentring code differs from the %.2f ps run's: the landings differ by its steps too" % ref[0])
            ok = False
    print("lock_step: %s" % ("every landing within 0.1 unit of the smallest step's" if ok else
                             "NOT within 0.1 unit (or a run missing or unlocked)"))
    sys.exit(0 if ok else 1)


class Clock:
    """Wall and CPU seconds of each step; CPU counts the bench and its finished child processes."""

    def __init__(self):
        self.t0 = self.t = time.time()
        self.c0 = self.c = self.cpu()

    @staticmethod
    def cpu():
        own = resource.getrusage(resource.RUSAGE_SELF)
        kids = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime

    def step(self, name):
        t, c = time.time(), self.cpu()
        print("%s_wall_s = %.0f" % (name, t - self.t))
        print("%s_cpu_s = %.0f" % (name, c - self.c))
        self.t, self.c = t, c

    def total(self):
        print("run_time_s = %.0f" % (time.time() - self.t0))
        print("cpu_time_s = %.0f" % (self.cpu() - self.c0))


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--steps":
        steps(sys.argv[2:])
        return
    # every line reaches command.log as it is printed: a run stopped at the cap shows how far it got
    sys.stdout.reconfigure(line_buffering=True)
    clock = Clock()
    B = benchenv.Bench("loop")
    n = nmul_from_env(B)
    tmax = tmax_from_env(B)
    phase0 = transloop.phase0_for(n)
    print("loop_nmul = %d" % n)
    print("loop_cycles = %d" % CYCLES)
    print("loop_phase0_ps = %+.0f" % (phase0 * 1e12))

    # one process at a time: signoff runs the benches side by side, one core each
    try:
        tl = transloop.TransLoop(B.root, B.header, B.netlist, B.run, B.corner, B.vdd, n, tmax)
        print(tl.setup())
    except (transloop.SimError, OSError) as e:
        B.fail(str(e))
    clock.step("build")
    print("loop_target_ghz = %.4f" % (tl.f_t / 1e9))
    print("loop_tmax_ps = %.3f" % (tl.tmax * 1e12))
    print("# solver: %s" % (tl.solver or "sparse (ngspice's own)"))
    print("# rc: %s" % ("rc7..rc0 from the logic" if tl.has_rc else "no rc ports in cells/saatick.sp"))

    # BAND SEARCH
    c = search_codes(B, n, tl.tmax, lambda s: print("# search: %s" % s))
    print("search_rng = %d" % c["rng"])
    print("search_band = %d" % c["band"])
    print("search_therm = %.4f" % c["therm"])
    print("search_preset = %.4f" % c["start"])
    if c.get("landing") is not None:
        print("search_landing = %.3f" % c["landing"])
        print("start_error_units = %.3f" % (c["start"] - c["landing"]))
    else:
        print("# search: no thermometer count gives N x 300 MHz at this range and band")
    print("# search: %s" % c.get("source", "?"))
    clock.step("search")
    therm4 = int(round(c["start"] * 16))
    if not 0 <= therm4 <= 255:
        B.fail("the search's preset %.3f lies outside the THERM register (0..15.94)" % c["start"])
    codes = {"rng": int(c["rng"]), "band": int(c["band"]), "therm": therm4 / 16.0}
    if abs(codes["therm"] - c["start"]) > 1e-9:
        print("# the preset %.4f is written as %.4f (THERM is 4.4)" % (c["start"], codes["therm"]))

    # LATENCY AND LOOP
    try:
        lat = tl.latency(dict(codes, therm=int(math.floor(codes["therm"]))))
        print("release_to_div_ps = %.1f" % (lat * 1e12))
        print("ref_clk_lag_ps = %.1f" % (tl.ref_lag * 1e12))
        clock.step("latency")
        t, w, t0, sched = tl.loop(codes, lat, CYCLES, phase0=phase0)
        print("loop_cycle0_edge = %d" % sched["edge0"])
        print("loop_cycle0_ns = %.3f" % (t0 * 1e9))
        clock.step("loop")
        for k, v in sorted(tl.stats.items()):
            print("loop_%s = %d" % (k, v))
        loopmeas.check_start(t, w, t0, transloop.F_REF, B.vdd, phase0)
        figures, info, notes, pc = loopmeas.analyse(t, w, t0, n, transloop.F_REF, B.vdd, CYCLES)
    except (transloop.SimError, loopmeas.MeasError, OSError) as e:
        B.fail(str(e))

    # FIGURES
    for k, v in info.items():
        if isinstance(v, str):
            print("# %s: %s" % (k, v))
        elif v is None:
            print("# %s: none" % k)
        elif np.isfinite(v):
            print("%s = %.4g" % (k, v))
    for s in notes:
        print("# %s" % s)
    ret = loopmeas.crossings(t, w["clk_retain"], B.vdd / 2, rising=False)
    if len(ret):
        print("retention_released_cycle = %.2f" % ((ret[0] - t0) * transloop.F_REF))
    else:
        print("# retention: clk_retain never fell")
    for k, v in figures.items():
        print("%s = %.4g" % (k, v))
    with open(os.path.join(B.run, "lock.json"), "w") as f:
        json.dump({"corner": B.corner, "nmul": n, "cycles": CYCLES, "tmax_ps": tl.tmax * 1e12,
                   "phase0_ps": phase0 * 1e12,
                   "phase_error_ps": [None if not np.isfinite(x) else x * 1e12 for x in pc["phase_error"]],
                   "lock": pc["lock"], "tracking": pc["tracking"],
                   "therm_count": [float(x) for x in pc["therm_count"]],
                   "integral": [float(x) for x in pc["integral"]],
                   "rc": [float(x) for x in pc["rc"]] if "rc" in pc else None,
                   "preset": dict(codes, landing=c.get("landing")), "figures": figures,
                   "shift_cycle": info.get("shift_cycle"), "lock_flag_cycle": info.get("lock_flag_cycle"),
                   "tie_window": [info["tie_first_cycle"], info["tie_last_cycle"]],
                   "spur_window": [info["spur_first_cycle"], info["spur_last_cycle"]],
                   "notes": notes}, f, indent=1)
    print("simulation_s = %.0f" % tl.sim_s)
    clock.total()


if __name__ == "__main__":
    main()
