#!/usr/bin/env python3
"""Drive loop_behav.cir: saatick's logic (d_cosim) around behavioural stand-ins.

usage: run.py RUN_DIR [--n 8] [--ccode 7.4] [--preset 7.4] [--e0-ps 100] [--sim verilator|icarus]

Builds the logic into RUN_DIR (benches/lib/cosim.sh), runs ngspice once (single-threaded)
and prints, for reference cycles 0..64 after the loop starts (cycle 0 = the loop filter's first
running edge, edge G + 3 after the wrapper reads go at edge G; phase error e0, divider late):
  shift_cycle  first cycle in the tracking gear
  lock_flag_cycle  cycle from which the lock flag stays high
  lock_cycle   tracking lock: from this cycle on lock = 1, gear = tracking and the phase
               error stays within +-10 ps of its mean over cycles 54..64
  tie_pp_ps    peak-to-peak TIE of the oscillator's rising edges over cycles 54..64
               against a straight-line fit (no noise source in the deck)
  prop_latency_ps  bb (at the logic's input) to prop_s, from the waveforms
  run_s        ngspice wall time
"""
import argparse, os, subprocess, sys, time
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TREF = 3.333333333e-9


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("rundir")
    ap.add_argument("--n", type=int, default=8)
    ap.add_argument("--ccode", type=float, default=7.4, help="code at which f = N x 300 MHz")
    ap.add_argument("--preset", type=float, default=None, help="integral preset (default ccode)")
    ap.add_argument("--e0-ps", type=float, default=100.0)
    ap.add_argument("--sim", choices=("verilator", "icarus"), default="verilator")
    ap.add_argument("--tmax-ps", type=float, default=5.0)
    ap.add_argument("--no-build", action="store_true")
    a = ap.parse_args()
    rd = os.path.abspath(a.rundir)
    os.makedirs(rd, exist_ok=True)
    if not a.no_build:
        subprocess.run(["bash", os.path.join(HERE, "..", "lib", "cosim.sh"), rd], check=True)
    preset = a.ccode if a.preset is None else a.preset
    pint = int(round(preset * 16))      # the wrapper's integral preset is 4.4
    assert 0 <= pint <= 255 and 8 <= a.n <= 15
    tdel = 1e-9
    tgo = tdel + 10 * TREF               # go read at edge 8, cycle 0 at edge 11
    tstop = tgo + 64.6 * TREF
    sub = {"N": str(a.n), "CCODE": repr(a.ccode), "E0": repr(a.e0_ps * 1e-3),
           "TDEL": repr(tdel), "TGO": repr(tgo), "TSTOP": "%.6e" % tstop,
           "TMAX": "%gp" % a.tmax_ps, "OUT": os.path.join(rd, "loop_behav.dat")}
    lvl = lambda v, b: "hi" if (v >> b) & 1 else "lo"
    for b in range(8):
        sub["I%d" % b] = lvl(pint, b)
    for b in range(8):
        sub["B%d" % b] = "lo"          # band: not used by the stand-in oscillator
    for b in range(2):
        sub["R%d" % b] = "lo"
    for b in range(3):
        sub["P%d" % b] = lvl(a.n - 8, b)
    if a.sim == "verilator":
        sub["MODEL"] = 'simulation="%s"' % os.path.join(rd, "saatick_cosim.so")
    else:
        sub["MODEL"] = 'simulation="ivlng" sim_args=["%s"]' % os.path.join(rd, "saatick_cosim.vvp")
    deck = open(os.path.join(HERE, "loop_behav.cir")).read()
    for k, v in sub.items():
        deck = deck.replace("@%s@" % k, v)
    assert "@" not in deck.split(".end\n")[0].replace("@NAME@", ""), "unfilled field"
    cir = os.path.join(rd, "loop_behav.cir")
    open(cir, "w").write(deck)
    open(os.path.join(rd, ".spiceinit"), "w").write("set ngbehavior=hsa\nset num_threads=1\n")
    t0 = time.time()
    env = dict(os.environ, HOME=rd)
    r = subprocess.run(["ngspice", "-b", cir], cwd=rd, env=env, capture_output=True, text=True)
    run_s = time.time() - t0
    open(os.path.join(rd, "ngspice.log"), "w").write(r.stdout + r.stderr)
    tl = [l for l in r.stdout.splitlines() if l.startswith("tlast")]
    if not tl or float(tl[-1].split("=")[1]) < tstop * (1 - 1e-6):
        print("run did not reach its stop time; see", os.path.join(rd, "ngspice.log"))
        return 1
    d = np.genfromtxt(os.path.join(rd, "loop_behav.dat"), names=True)
    t = d["time"]
    e = d["verr"] * 1e-9                       # phase error, s, positive = divider late
    k = np.arange(65)
    tk = tgo + k * TREF
    ek = np.interp(tk, t, e)
    mid = tk + TREF / 2
    hi = lambda name: np.interp(mid, t, d[name]) > 0.35
    lock, gear = hi("valk"), hi("vagr")
    integ = sum((np.interp(mid, t, d["van%d" % b]) > 0.35).astype(int) << b for b in range(12))
    fm = ek[54:65].mean()
    ok = lock & gear & (np.abs(ek - fm) <= 10e-12)
    first = lambda m: next((i for i in range(65) if m[i:].all()), None)
    lock_cycle = first(ok)
    shift_cycle = next((i for i in range(65) if gear[i]), None)
    lock_flag = first(lock)
    # oscillator rising edges: osc phase (cycles) = N (t - e(t) - t0)/T
    g = t - e
    g0 = np.interp(tk[54], t, g)
    g1 = np.interp(tk[64], t, g)
    m = np.arange(int((g1 - g0) / (TREF / a.n)) + 1)
    te = np.interp(g0 + m * TREF / a.n, g, t)
    res = te - np.polyval(np.polyfit(m, te, 1), m)
    tie_pp = (res.max() - res.min()) * 1e12
    # bb -> prop_s latency, on rising bb edges while the loop runs
    def rises(x):
        i = np.where((x[:-1] < 0.35) & (x[1:] >= 0.35))[0]
        return t[i] + (0.35 - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])
    tb, tp = rises(d["vabb"]), rises(d["vaps"])
    lat = [tp[np.searchsorted(tp, x)] - x for x in tb if x > tgo and np.searchsorted(tp, x) < len(tp)]
    with open(os.path.join(rd, "cycles.txt"), "w") as f:
        f.write("# cycle e_ps lock gear integ\n")
        for i in k:
            f.write("%d %.3f %d %d %.4f\n" % (i, ek[i] * 1e12, lock[i], gear[i], integ[i] / 256))
    print("N = %d" % a.n)
    print("sim = %s" % a.sim)
    print("ccode = %.3f" % a.ccode)
    print("preset = %.4f" % (pint / 16))
    print("shift_cycle = %s" % shift_cycle)
    print("lock_flag_cycle = %s" % lock_flag)
    print("lock_cycle = %s" % (lock_cycle if lock_cycle is not None else 999))
    print("final_phase_ps = %.2f" % (fm * 1e12))
    print("tie_pp_ps = %.2f" % tie_pp)
    if lat:
        print("prop_latency_ps = %.1f" % (np.median(lat) * 1e12))
    print("run_s = %.1f" % run_s)
    return 0


if __name__ == "__main__":
    sys.exit(main())
