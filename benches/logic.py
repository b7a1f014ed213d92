#!/usr/bin/env python3
import argparse
import glob
import os
import re
import concurrent.futures
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TIMEOUT_S = 240
PARALLEL = 2            # simulator processes at a time, each single-threaded

# (case, N, parameter set, seed, simulators)
BOTH = ("verilator", "icarus")
RUNS = ([("search", n, c, 1, BOTH) for c in CORNERS for n in range(8, 16)] + [
    ("exhaust", 15, "slow", 1, BOTH),
    ("exhaust", 8, "fast", 1, BOTH),
    ("gears", 15, "tt", 1, BOTH),
] + [("sweep", n, "tt", 1, ("verilator",)) for n in range(8, 16)] + [
    ("sweep", 8, "ss_hot", 1, ("verilator",)),
    ("sweep", 15, "ss_hot", 1, ("verilator",)),
    ("sweep", 8, "ff_hot", 1, ("verilator",)),
    ("sweep", 15, "ff_hot", 1, ("verilator",)),
    ("steps", 15, "tt", 1, BOTH),
    ("lol", 8, "tt", 1, BOTH),
    ("pin", 15, "tt", 1, BOTH),
    ("refloss", 15, "tt", 1, BOTH),
    ("stop", 15, "tt", 1, BOTH),
    ("stop", 8, "ss_cold", 2, BOTH),
    ("nchange", 8, "tt", 1, BOTH),
    ("sleep", 11, "tt", 1, BOTH),
    ("regerr", 11, "tt", 1, BOTH),
    ("reset", 8, "tt", 1, ("icarus",)),
    ("stopheld", 15, "tt", 1, BOTH),
    ("stopheld", 8, "tt", 1, BOTH),
] + [("wexit_" + s, 8, "tt", 1, BOTH) for s in ("reset", "search", "release", "retain", "wake", "sleep", "ovr")]
  + [("lolref_" + x, n, "tt", 1, BOTH) for x in ("p15", "m15", "p17", "m17") for n in (8, 15)]
  + [("acqsign", n, c, 1, ("verilator",)) for c in CORNERS for n in (8, 15)])

# acqsign starts that lock after cycle 30 today (review 4-19): each is printed as a listed miss and
# counted apart; any other failure of the case counts
ACQ_MISSES = os.path.join(ROOT, "tests", "cases", "logic_acqsign_misses.txt")
ACQ_LINE = re.compile(r"^acqsign: N = (\d+), landing ([\d.]+) \([^)]*\), start (-?\d+) ps: lock at cycle (\d+)")

# a ring that cannot reach N x 300 MHz: slower than 2.4 GHz at the highest codes, or faster than
# 4.5 GHz at the lowest (the tt file's ring points scaled)
EXHAUST = {"slow": 0.3, "fast": 3.0}


def sources():
    model = os.path.join(ROOT, "model")
    rtl = os.path.join(ROOT, "rtl")
    ms = [os.path.join(model, "params.sv")] + sorted(glob.glob(os.path.join(model, "*_am.sv")))
    pkg = os.path.join(rtl, "saatick_pkg.sv")
    rs = [f for f in sorted(glob.glob(os.path.join(rtl, "*.sv")))
          if not os.path.basename(f).startswith("tb_") and os.path.basename(f) != "saatick_cosim.sv"
          and f != pkg]
    if os.path.exists(pkg):
        rs = [pkg] + rs
    return ms + rs + [os.path.join(ROOT, "benches", "logic", "tb_logic.sv")]


def scaled_params(src, dst, k):
    """The parameter file src with every ring_f<j>_ghz times k; a line it cannot read fails."""
    out, n = [], 0
    with open(src) as f:
        for line in f:
            m = re.match(r"^(ring_f\d+_ghz)\s+(\S+)\s*$", line)
            if m:
                out.append("%s %.6g\n" % (m.group(1), float(m.group(2)) * k))
                n += 1
            else:
                out.append(line)
    if n < 2:
        raise ValueError("%s: %d ring_f<j>_ghz lines (need 2 or more)" % (src, n))
    out[0] = "# %s with the ring's frequencies times %g (logic bench: a search that cannot succeed)\n" % (
        os.path.basename(src), k)
    with open(dst, "w") as f:
        f.writelines(out)


def judge(case, text):
    """Reasons why a run's output fails its case (empty: passed)."""
    why = []
    passes = re.findall(r"^CASE (\S+): PASS", text, re.M)
    fails = re.findall(r"^CASE (\S+): FAIL.*$", text, re.M)
    if fails:
        why.append("case failed")
    elif passes != [case]:
        why.append("no 'CASE %s: PASS' line" % case)
    inv = re.findall(r"invariant_failures = (\d+) runt = (\d+) stop_low = (\d+) order = (\d+)", text)
    if not inv:
        why.append("no invariant line from the model")
    elif any(int(i[0]) > 0 for i in inv):
        why.append("invariants: " + ", ".join("%s (runt %s, stop_low %s, order %s)" % i for i in inv))
    if re.search(r"am_params: ERROR", text):
        why.append("parameter file errors")
    if re.search(r"codes moved outside retention", text):
        why.append("the logic's ordering assertion fired")
    for m in re.findall(r"^CHECK FAIL .*$", text, re.M)[:4]:
        why.append(m[len("CHECK FAIL "):])
    return why


def sweep_summary(lines):
    """(presets locked by cycle 30, presets, worst lock cycle) over the sweep case's summary lines
    'N = n locked by cycle 30 from k of m presets, worst w cycles'; a line it cannot read fails."""
    n30, tot, worst = 0, 0, None
    for l in lines:
        if "locked by cycle 30" not in l:
            continue
        m = re.match(r"^N = (\d+) locked by cycle 30 from (\d+) of (\d+) presets, worst (\d+) cycles$", l)
        if not m:
            raise ValueError("unreadable sweep line: %r" % l)
        k, t, w = int(m.group(2)), int(m.group(3)), int(m.group(4))
        if k > t:
            raise ValueError("sweep line with %d of %d presets" % (k, t))
        n30 += k
        tot += t
        worst = w if worst is None else max(worst, w)
    return n30, tot, worst


def search_summary(lines):
    """(landings, worst lock time in us, the landing guard's band moves, summed) over the search
    case's lines 'N = n lock at t us after reset, ... landing x units (..., guard g)'; a line it
    cannot read fails."""
    lands, worst, moved = [], None, 0
    for l in lines:
        if " us after reset" not in l:
            continue
        m = re.match(r"^N = \d+ lock at ([\d.]+) us after reset, rng \d+ band \d+ landing (-?[\d.]+) units "
                     r"\(loop: integral [\d.]+, rc \d+, guard (\d)\)$", l)
        if not m:
            raise ValueError("unreadable search line: %r" % l)
        t, x = float(m.group(1)), float(m.group(2))
        lands.append(x)
        worst = t if worst is None else max(worst, t)
        moved += int(m.group(3))
    return lands, worst, moved


def acqsign_summary(lines):
    """(starts locked by cycle 30, starts, worst lock cycle) over the acqsign case's lines
    'N = n locked by cycle 30 from k of m starts, worst w cycles'; a line it cannot read fails."""
    n30, tot, worst = 0, 0, None
    for l in lines:
        if " starts, worst " not in l:
            continue
        m = re.match(r"^N = (\d+) locked by cycle 30 from (\d+) of (\d+) starts, worst (\d+) cycles$", l)
        if not m or int(m.group(2)) > int(m.group(3)):
            raise ValueError("unreadable acqsign line: %r" % l)
        n30 += int(m.group(2))
        tot += int(m.group(3))
        worst = int(m.group(4)) if worst is None else max(worst, int(m.group(4)))
    return n30, tot, worst


def read_misses(path):
    """Listed acqsign misses as a set of (corner, N, landing, start ps); a line it cannot read fails."""
    out = set()
    with open(path) as f:
        for k, l in enumerate(f, 1):
            l = l.split("#", 1)[0].split()
            if not l:
                continue
            if len(l) != 4 or l[0] not in CORNERS:
                raise ValueError("%s:%d: want 'corner N landing start_ps'" % (path, k))
            out.add((l[0], int(l[1]), "%.1f" % float(l[2]), int(l[3])))
    return out


def split_misses(case, pname, text, listed):
    """(listed misses, other failed checks) among an acqsign run's CHECK FAIL lines."""
    miss, other = [], []
    for l in re.findall(r"^CHECK FAIL (.*)$", text, re.M):
        m = ACQ_LINE.match(l)
        key = m and (pname, int(m.group(1)), "%.1f" % float(m.group(2)), int(m.group(3)))
        (miss if case == "acqsign" and key in listed and int(m.group(4)) > 30 else other).append(l)
    return miss, other


def build(sim, run, srcs):
    inc = "-I" + os.path.join(ROOT, "model")
    log = os.path.join(run, sim + "_build.log")
    if sim == "icarus":
        exe = os.path.join(run, "iv", "tb_logic.vvp")
        os.makedirs(os.path.dirname(exe), exist_ok=True)
        cmd = ["iverilog", "-g2012", inc, "-s", "tb_logic", "-o", exe] + srcs
    else:
        mdir = os.path.join(run, "vl")
        exe = os.path.join(mdir, "tb_logic")
        cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               inc, "--top-module", "tb_logic", "--Mdir", mdir, "-o", "tb_logic"] + srcs
    t0 = time.time()
    with open(log, "w") as f:
        try:
            r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=run, timeout=900,
                               env=dict(os.environ, TMPDIR="/tmp"))
            rc = r.returncode
        except (OSError, subprocess.TimeoutExpired) as e:
            f.write("\n%s\n" % e)
            rc = -1
    ok = rc == 0 and os.path.exists(exe)
    print("# %s build: %s in %.0f s (%s)" % (sim, "ok" if ok else "FAILED rc %d" % rc, time.time() - t0, log))
    return exe if ok else None


def run_one(sim, exe, run, case, n, pset, seed):
    args = ["+case=%s" % case, "+n=%d" % n, "+params=%s" % pset, "+seed=%d" % seed]
    # Verilator: an $error of the logic is reported and counted, the run goes on
    cmd = (["vvp", "-n", exe] if sim == "icarus" else [exe, "+verilator+error+limit+1000"]) + args
    try:
        r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, cwd=run,
                           timeout=TIMEOUT_S, universal_newlines=True)
        text, crash = r.stdout, (None if r.returncode == 0 else "exit code %d" % r.returncode)
    except subprocess.TimeoutExpired as e:
        text, crash = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or ""), \
            "time-out after %d s" % TIMEOUT_S
    return text, crash


def main():
    ap = argparse.ArgumentParser(description="saatick logic bench")
    ap.add_argument("--dir", help="run folder when not run by signoff ($SIGNOFF_DIR)")
    ap.add_argument("--only", help="run only this case")
    ap.add_argument("--record-misses", action="store_true",
                    help="write the acqsign starts that lock after cycle 30 as the listed misses")
    a = ap.parse_args()
    run = a.dir or os.environ.get("SIGNOFF_DIR")
    if not run:
        print("# FAIL: SIGNOFF_DIR is not set and no --dir given")
        sys.exit(1)
    run = os.path.abspath(run)
    os.makedirs(run, exist_ok=True)
    t_start = time.time()
    hard = []

    psets = {}
    for c in CORNERS:
        p = os.path.join(ROOT, "model", "params", c + ".txt")
        psets[c] = p if os.path.exists(p) else None
        if psets[c] is None:
            hard.append("missing %s" % p)
    for name, k in EXHAUST.items():
        dst = os.path.join(run, "params_%s.txt" % name)
        try:
            scaled_params(os.path.join(ROOT, "model", "params", "tt.txt"), dst, k)
            psets[name] = dst
        except (OSError, ValueError) as e:
            hard.append("cannot write %s: %s" % (dst, e))
            psets[name] = None

    srcs = sources()
    missing = [s for s in srcs if not os.path.exists(s)]
    if missing:
        hard.append("missing sources: " + " ".join(missing))
    exes = {sim: (build(sim, run, srcs) if not missing else None) for sim in BOTH}
    for sim, exe in exes.items():
        if exe is None:
            hard.append("%s did not build" % sim)

    try:
        listed = read_misses(ACQ_MISSES)
    except (OSError, ValueError) as e:
        hard.append("listed misses: %s" % e)
        listed = set()
    failures, runs, missed = 0, 0, 0
    recorded = []
    infos = {}
    logdir = os.path.join(run, "logs")
    os.makedirs(logdir, exist_ok=True)
    # the runs, two simulator processes at a time (each single-threaded), reported in their order
    jobs = [(case, n, pname, seed, sim) for case, n, pname, seed, sims in RUNS
            if not (a.only and case != a.only) for sim in sims]

    def timed(job):
        case, n, pname, seed, sim = job
        if exes[sim] is None or psets.get(pname) is None:
            return None
        t0 = time.time()
        text, crash = run_one(sim, exes[sim], run, case, n, psets[pname], seed)
        return text, crash, time.time() - t0

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        done = list(pool.map(timed, jobs))
    for (case, n, pname, seed, sim), res in zip(jobs, done):
        runs += 1
        tag = "%s %s N=%d %s seed %d" % (sim, case, n, pname, seed)
        if res is None:
            failures += 1
            print("logic: %s: FAIL (%s)" % (tag, "no build" if exes[sim] is None else "no parameter file"))
            continue
        text, crash, secs = res
        with open(os.path.join(logdir, "%s_%s_%d_%s_%d.log" % (sim, case, n, pname, seed)), "w") as f:
            f.write(text)
        why = judge(case, text)
        if a.record_misses and case == "acqsign":
            for l in re.findall(r"^CHECK FAIL (.*)$", text, re.M):
                m = ACQ_LINE.match(l)
                if m and int(m.group(4)) > 30:
                    listed.add((pname, int(m.group(1)), "%.1f" % float(m.group(2)), int(m.group(3))))
                    recorded.append((CORNERS.index(pname), int(m.group(1)), float(m.group(2)),
                                     int(m.group(3)), pname, int(m.group(4))))
        miss, other = split_misses(case, pname, text, listed)
        if miss and not other and why and why[0] == "case failed":
            why = [w for w in why[1:] if not w.startswith("acqsign: ")]
        if crash:
            why.insert(0, crash)
            hard.append("%s: %s" % (tag, crash))
        info = [l[len("INFO %s: " % case):] for l in text.splitlines() if l.startswith("INFO %s: " % case)]
        infos.setdefault((case, n, pname, seed), {})[sim] = info
        if why:
            failures += 1
            print("logic: %s: FAIL (%.1f s): %s" % (tag, secs, "; ".join(why)))
        elif miss:
            missed += len(miss)
            print("logic: %s: MISS, listed (%.1f s): %s" % (tag, secs, "; ".join(miss)))
        else:
            print("logic: %s: PASS (%.1f s)" % (tag, secs))
        for l in info:
            print("#   %s" % l)

    # the two simulators must tell the same story
    for key, by in infos.items():
        if len(by) == 2 and by["verilator"] != by["icarus"]:
            failures += 1
            print("logic: %s N=%d %s seed %d: FAIL: Verilator and Icarus disagree:" % key)
            for sim in BOTH:
                for l in by[sim]:
                    print("#   %s: %s" % (sim, l))

    # landings, cold-start times and guard moves of the search case (informative; judged per run)
    try:
        lands, t_worst, moved = search_summary([l for (case, n, pname, seed), by in infos.items()
                                                if case == "search" for l in by.get("icarus", [])])
        if lands:
            print("landing_min = %.3f" % min(lands))
            print("landing_max = %.3f" % max(lands))
            print("search_lock_us_max = %.3f" % t_worst)
            print("search_guard_moves = %d" % moved)
    except ValueError as e:
        failures += 1
        print("logic: search: FAIL: %s" % e)
    # review 3-1's sweep (starts -5..+5 units off) and review 4-19's starts of either sign at
    # landings 3 to 12: informative, each run judged by its case
    for case, summary, names in (("sweep", sweep_summary, ("sweep_by_cycle_30", "sweep_presets", "sweep_worst_cycles")),
                                 ("acqsign", acqsign_summary, ("acqsign_by_cycle_30", "acqsign_starts", "acqsign_worst_cycles"))):
        lines = [l for (c, n, pname, seed), by in infos.items() if c == case for l in by.get("verilator", [])]
        try:
            counts = summary(lines)
            if counts[1]:
                for name, v in zip(names, counts):
                    print("%s = %d" % (name, v))
        except ValueError as e:
            failures += 1
            print("logic: %s: FAIL: %s" % (case, e))
    if a.record_misses:
        with open(ACQ_MISSES, "w") as f:
            f.write("# corner N landing start_ps: acqsign starts that lock after reference cycle 30 (lock cycle\n"
                    "# in the comment); written by `python3 benches/logic.py --record-misses`\n")
            for _, n, x, e, c, lc in sorted(recorded):
                f.write("%-7s %2d %4.1f %4d   # %d\n" % (c, n, x, e, lc))
        print("# %d listed misses written to %s" % (len(recorded), os.path.relpath(ACQ_MISSES, ROOT)))
    print("listed_misses = %d" % missed)
    print("runs = %d" % runs)
    print("run_time_s = %.0f" % (time.time() - t_start))
    print("failures = %d" % failures)
    if hard:
        print("# FAIL: " + "; ".join(hard))
        sys.exit(1)


if __name__ == "__main__":
    main()
