#!/usr/bin/env python3
"""glitch: runt_free and stops_low on transistors (min_pulse_pct, not_low_events) at one corner."""
import argparse
import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402
import glitchmeas as gm  # noqa: E402
from loopmeas import MeasError, read_wrdata  # noqa: E402

SEEDS = [("s%d" % n, n) for n in range(101, 109)]
NS = (15, 8)
F_REF = 300e6
T_REF = 1 / F_REF
T_RAMP = 2e-9          # supply ramp from zero
T_RST = 2.5e-9         # the logic's reset released, first reference edge
T_Q = 30e-12           # the logic's outputs this long after a reference edge
EDGE = 10e-12
COUNT = 7              # thermometer count of the codes taken from the corner's model parameters
TMAX = 4e-12           # maximum step, as in the loop decks (55 steps a period at 4.5 GHz); at
                       # period/50 (4.44 ps at N = 15) a free-running tt run stopped ("Timestep too
                       # small") where 4 ps runs on (doc/failures/glitch-ring-hold-slow-edge.md)
TMAX_CORNER = {"ff_cold": 2e-12, "ff_hot": 2e-12}   # at the fast corners 4 ps stops the
                       # free-running ring as stage 5's I6 switches (doc/failures/glitch-fast-corner-newton.md);
                       # 2 ps runs on, at twice the cost
HOLD = 5               # periods from a stop's arm edge to its restart's arm edge (three flops of fb,
                       # then a held window of about three periods)
EVENT = 11             # periods from one stop's arm edge to the next (about six running periods)
FINE = 5               # fine sweep: the worst phase and FINE 1 ps steps either side
PHASES = 16
SAVE = ["v(vdd)", "v(fb)", "v(clk_out)", "v(stop_req)", "v(clk_retain_b)", "v(ring_rst_b)"]

CODE_BITS = (["rng%d" % b for b in (1, 0)] + ["band%d" % b for b in range(7, -1, -1)]
             + ["therm%d" % b for b in range(14, -1, -1)] + ["rc%d" % b for b in range(7, -1, -1)]
             + ["p%d" % b for b in (2, 1, 0)])
CONTROLS = ["ring_rst", "div_rst", "clk_dis"]


def read_params(path):
    P = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and not w[0].startswith("#"):
                P[w[0]] = float(w[1])
    return P


def model_f(P, r, b, k):
    """f (Hz) at (rng, band, count) as model/ring_am.sv computes it from the parameter file."""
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


def codes_for(P, n):
    """The lowest range and its band whose frequency at COUNT lies nearest N x 300 MHz."""
    target = n * F_REF
    best = None
    for r in range(4):
        for b in range(256):
            e = abs(math.log(model_f(P, r, b, COUNT) / target))
            if best is None or e < best[0] - 1e-4:
                best = (e, r, b)
    if best[0] > 0.01:
        raise MeasError("no code of the parameter file comes within 1 %% of %.1f GHz" % (target / 1e9))
    return {"rng": best[1], "band": best[2], "therm": COUNT, "p": n - 8}


def levels(codes):
    lv = {"rng%d" % b: codes["rng"] >> b & 1 for b in (1, 0)}
    lv.update({"band%d" % b: codes["band"] >> b & 1 for b in range(8)})
    lv.update({"therm%d" % b: int(b < codes["therm"]) for b in range(15)})
    lv.update({"rc%d" % b: int(b == 7) for b in range(8)})
    lv.update({"p%d" % b: codes["p"] >> b & 1 for b in range(3)})
    return lv


FULL = {"rng": 3, "band": 255, "therm": 15, "p": 0}


class Timeline:
    """The logic's outputs (levels in time) and the stop request's arm edges with their phases."""

    def __init__(self, start_codes):
        self.out = {k: [(0.0, v)] for k, v in levels(start_codes).items()}
        for k in CONTROLS + ["retain_req"]:
            self.out[k] = [(0.0, 0)]
        self.arms = []   # (time, delay after fb's rise, kind)

    def set(self, name, t, level):
        self.out[name].append((t, level))

    def codes(self, t, codes):
        for k, v in levels(codes).items():
            self.set(k, t, v)

    def pwl(self, name, vdd, node):
        ev = self.out[name]
        pts = ["0 0", "%.6e %s" % (T_RAMP, vdd if ev[0][1] else 0)]
        last = ev[0][1]
        for t, lv in ev[1:]:
            if lv != last:
                pts += ["%.6e %s" % (t, vdd if last else 0), "%.6e %s" % (t + EDGE, vdd if lv else 0)]
                last = lv
        return "V%s %s 0 pwl(%s)" % (name, node, " ".join(pts))


def top_buffers(path):
    """The kit cell that the top puts on each logic output: {name: cell} from its Xb_ lines."""
    bufs = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) == 6 and w[0].lower().startswith("xb_"):
                bufs[w[0][3:]] = w[5]
            elif len(w) == 5 and w[4].lower() == "por":
                bufs["por"] = w[3][:-4] if w[3].endswith("_buf") else w[3]
    return bufs


def edge(k):
    return T_RST + k * T_REF + T_Q


def power_up(tl, codes, full):
    """Reset during the supply's ramp with the codes full, the ring held and retention on, as the
    sequencer's S_RESET holds them (full: four reference cycles at full codes, as after a reset;
    else one); then the run's codes, the ring's release and retention's release."""
    for k in CONTROLS[:2] + ["retain_req"]:
        tl.out[k] = [(0.0, 1)]
    k = 4 if full else 1
    tl.codes(edge(k), codes)
    tl.set("ring_rst", edge(k + 2), 0)
    tl.set("div_rst", edge(k + 2), 0)
    tl.set("retain_req", edge(k + 3), 0)
    return edge(k + 4)


def n_change(tl, t0, codes, sleep=False):
    """Retention, ring held, codes moved, ring released, retention released, as the sequencer
    does it for an N change through OVERRIDE (S_RETAIN, S_OVR, S_RELEASE in rtl/seq.sv), and for
    sleep and wake (S_SLEEP: clk_dis with the ring held)."""
    k0 = math.ceil((t0 - T_RST) / T_REF)
    tl.set("retain_req", edge(k0), 1)
    tl.set("ring_rst", edge(k0 + 2), 1)
    tl.set("div_rst", edge(k0 + 2), 1)
    k = k0 + 3
    if sleep:
        tl.set("clk_dis", edge(k), 1)
        tl.set("clk_dis", edge(k + 2), 0)
        k += 3
    tl.codes(edge(k), codes)
    tl.set("ring_rst", edge(k + 2), 0)
    tl.set("div_rst", edge(k + 2), 0)
    tl.set("retain_req", edge(k + 3), 0)
    return edge(k + 5)


def stops(tl, t0, period, plan):
    """One stop and restart for each (stop phase, restart phase) in plan."""
    t = t0
    for ps, pr in plan:
        tl.arms.append((t, ps * period, "stop"))
        tl.arms.append((t + HOLD * period, pr * period, "restart"))
        t += EVENT * period
    return t + 4 * period


class Run:
    def __init__(self, B, args, params):
        self.B, self.args, self.P = B, args, params
        self.kit = os.path.join(B.run, "kit.sp")
        self.total_s = 0.0
        self.bufs = top_buffers(os.path.join(B.root, "cells", "saatick.sp"))
        missing = [k for k in CONTROLS if k not in self.bufs]
        if missing:
            B.fail("cells/saatick.sp buffers no %s" % ", ".join(missing))

    def setup(self):
        B = self.B
        os.makedirs(B.run, exist_ok=True)
        with open(os.path.join(B.run, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n"
                    % os.environ.get("PDK_ROOT", "/opt/pdk"))
        r = subprocess.run([sys.executable, os.path.join(B.root, "benches/lib/kitcells.py"), self.kit,
                            "BUFx12f_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
                            "DFFASRHQNx1_ASAP7_75t_R"], capture_output=True, text=True)
        if r.returncode != 0:
            B.fail("kit cells: %s" % r.stderr.strip())

    def deck(self, name, seed, tl, tstop, period, title):
        B, vdd = self.B, self.B.vdd
        buffers = ["Xb_%s 0 vdd %s %s_b %s" % (k, k, k, self.bufs[k]) for k in CONTROLS]
        if "por" in self.bufs:
            buffers.append("Xpor vdd 0 %s_b por" % self.bufs["por"])
        if "clk_retain" in self.bufs:
            buffers.append("Xb_clk_retain 0 vdd clk_retain clk_retain_b %s" % self.bufs["clk_retain"])
        else:
            buffers.append("Vw_clk_retain clk_retain clk_retain_b 0")
        codes = [tl.pwl(k, vdd, k + "_b" if k in CODE_BITS else k) for k in CODE_BITS + CONTROLS + ["retain_req"]]
        codes.append("Vrst_n rst_n 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (T_RST - EDGE, T_RST))
        arms = sorted(tl.arms)
        names = ["arm%d" % j for j in range(len(arms))]
        with open(os.path.join(B.run, name + "_arms.txt"), "w") as f:
            f.write("* time %s\n" % " ".join(names))
            f.write("0 %s\n" % " ".join(["0s"] * len(arms)))
            state = ["0s"] * len(arms)
            for j, (t, _, _) in enumerate(arms):
                state[j] = "1s"
                f.write("%.6e %s\n" % (t, " ".join(state)))
        flops = []
        for j, (_, d, _) in enumerate(arms):
            flops.append("Aff%d arm%d fbd null null q%d null ff%d" % (j, j, j, j))
            flops.append(".model ff%d d_dff(clk_delay=%.4e set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
                         "fall_delay=1e-12)" % (j, max(d, 1e-12)))
        with open(os.path.join(B.root, "benches/glitch/glitch.sp")) as f:
            text = f.read()
        subs = dict(TITLE=title, SEED="" if seed is None else ".option seed=%d" % seed, HEADER=B.header,
                    VTMIS="0" if seed is None else "0.01", NETLIST=B.netlist, KIT=self.kit, ROOT=B.root,
                    T_RAMP="%.3g" % T_RAMP, BUFFERS="\n".join(buffers), CODES="\n".join(codes),
                    ARMS=" ".join(names), ARMFILE=name + "_arms.txt", FLOPS="\n".join(flops),
                    QS=" ".join("q%d" % j for j in range(len(arms))), SAVE=" ".join(SAVE),
                    TSTOP="%.6e" % tstop, TMAX="%.3g" % TMAX_CORNER.get(B.corner, TMAX), OUT=name + ".txt")
        for k, v in subs.items():
            text = text.replace("@%s@" % k, v)
        with open(os.path.join(B.run, name + ".sp"), "w") as f:
            f.write(text)
        return arms

    def spice(self, name, tstop):
        B = self.B
        t0 = time.time()
        with open(os.path.join(B.run, name + ".log"), "w") as log:
            p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=B.run, stdout=log, stderr=subprocess.STDOUT)
        self.total_s += time.time() - t0
        with open(os.path.join(B.run, name + ".log")) as f:
            text = f.read()
        if p.returncode != 0:
            B.fail("%s: ngspice exited %d (%s.log)" % (name, p.returncode, name))
        for bad in ("Timestep too small", "simulation(s) aborted", "Error", "error:"):
            if bad in text:
                B.fail("%s.log says '%s'" % (name, bad))
        try:
            return read_wrdata(os.path.join(B.run, name + ".txt"), len(SAVE) + 1, tstop)
        except MeasError as e:
            B.fail("%s: %s" % (name, e))


def judge(a, vdd, period, arms, t_ready):
    """Pulses, held windows, achieved phases and the stop path's delays of one run."""
    t = a[:, 0]
    sup, fb, out, req, ret = a[:, 1], a[:, 2], a[:, 3], a[:, 4], a[:, 5]
    i_on = np.nonzero(sup >= gm.V_ON)[0]
    if len(i_on) == 0:
        raise MeasError("the supply never reaches %.2f V" % gm.V_ON)
    t_on = float(t[i_on[0]])
    plist = gm.pulses(t, out, vdd)
    wins = gm.held_windows(t, ret, vdd, period, t_on, t_ready)
    bad_stop, bad_start = gm.not_low(t, out, vdd, wins)
    rises = gm.edges(t, fb, vdd, True)
    r_up, r_dn = gm.edges(t, req, vdd, True), gm.edges(t, req, vdd, False)
    stops_ = [x for x in arms if x[2] == "stop"]
    if len(r_up) != len(stops_) or len(r_dn) != len(stops_):
        raise MeasError("%d stop requests planned, %d rises and %d falls seen" % (len(stops_), len(r_up), len(r_dn)))
    ev = []
    for j, (ts, tr) in enumerate(zip(r_up, r_dn)):
        nxt = r_up[j + 1] if j + 1 < len(r_up) else float(t[-1])
        ws = gm.narrowest(plist, ts, tr)
        wr = gm.narrowest(plist, tr, nxt)
        ev.append({"stop_phase": gm.phase_after(ts, rises), "restart_phase": gm.phase_after(tr, rises),
                   "stop_min": ws[0] if ws else None, "restart_min": wr[0] if wr else None})
    ret_up, ret_dn = gm.edges(t, ret, vdd, True), gm.edges(t, ret, vdd, False)
    delays = gm.delays_after(rises, np.concatenate([ret_up[ret_up > t_ready], ret_dn]), 2 * period)
    running = [p for p in plist if p[3] > 0 and p[1] - p[0] < 2 * period]
    hi = [p[3] for p in running if p[2] == 1]
    lo = [p[3] for p in running if p[2] == 0]
    nw = gm.narrowest(plist)
    return {"min": nw[0] if nw else None, "min_at": nw[1] if nw else None, "bad_stop": bad_stop,
            "bad_start": bad_start, "events": ev, "delays": delays,
            "duty": sum(hi) / (sum(hi) + sum(lo)) if hi and lo else None,
            "period": float(np.median(np.diff(gm.edges(t, out, vdd, True)))) if len(hi) > 2 else None,
            "holds": len(wins)}


def main():
    sys.stdout.reconfigure(line_buffering=True)
    ap = argparse.ArgumentParser()
    ap.add_argument("--seeds", type=int, default=int(os.environ.get("GLITCH_SEEDS", "1")),
                    help="the first this many named seeds (default $GLITCH_SEEDS, else 1: the sign-off's run)")
    args = ap.parse_args()
    B = benchenv.Bench("glitch")
    if not 1 <= args.seeds <= len(SEEDS):
        B.fail("--seeds %d lies outside 1..%d" % (args.seeds, len(SEEDS)))
    pf = os.path.join(B.root, "model", "params", B.corner + ".txt")
    if not os.path.isfile(pf):
        B.fail("no parameter file %s for the corner's codes" % pf)
    P = read_params(pf)
    R = Run(B, args, P)
    R.setup()
    vdd = B.vdd
    try:
        codes = {n: codes_for(P, n) for n in NS}
    except (MeasError, KeyError) as e:
        B.fail("codes: %s" % e)
    for n in NS:
        print("# N = %d: rng %d, band %d, count %d (model/params/%s.txt, %.4f GHz)"
              % (n, codes[n]["rng"], codes[n]["band"], COUNT, B.corner,
                 model_f(P, codes[n]["rng"], codes[n]["band"], COUNT) / 1e9))
    worst = {"min": None}
    bad_stop = bad_start = 0
    delays = []
    for name, seed in SEEDS[:args.seeds]:
        for n in NS:
            other = 8 if n == 15 else 15
            period = 1 / (n * F_REF)
            tag = "%s_n%d" % (name, n)

            # PASS A: power-up at full codes under retention, then 16 stop phases
            tl = Timeline(FULL)
            t = power_up(tl, codes[n], full=True) + 4 * period
            plan = [(k / PHASES, (7 * k % PHASES) / PHASES) for k in range(PHASES)]
            tstop = stops(tl, t, period, plan)
            arms = R.deck(tag + "_a", seed, tl, tstop, period, "%s, N = %d, 16 stop phases" % (name, n))
            a = R.spice(tag + "_a", tstop)
            try:
                ra = judge(a, vdd, period, arms, T_RAMP)
            except MeasError as e:
                B.fail("%s_a: %s" % (tag, e))
            ev = ra["events"]
            cand = [(e["stop_min"], "stop", e["stop_phase"]) for e in ev if e["stop_min"] is not None]
            cand += [(e["restart_min"], "restart", e["restart_phase"]) for e in ev if e["restart_min"] is not None]
            if not cand:
                B.fail("%s_a: no pulse around any stop" % tag)
            wmin, wkind, wphase = min(cand)

            # PASS B: fine sweep across the worst phase; at N = 8 then the N change 8 -> 15 -> 8
            # and sleep and wake, once a seed
            tl = Timeline(FULL)
            t = power_up(tl, codes[n], full=False) + 4 * period
            sweep = []
            for i in range(-FINE, FINE + 1):
                x = (wphase + i * 1e-12 / period) % 1.0
                sweep.append((x, plan[0][1]) if wkind == "stop" else (plan[0][0], x))
            t = stops(tl, t, period, sweep)
            what = "fine sweep of the %s phase" % wkind
            if n == NS[-1]:
                t = n_change(tl, t, codes[other])
                t = n_change(tl, t, codes[n])
                t = n_change(tl, t, codes[n], sleep=True)
                what += ", N change %d -> %d -> %d, sleep and wake" % (n, other, n)
            tstop = t + 4 * period
            arms = R.deck(tag + "_b", seed, tl, tstop, period, "%s, N = %d, %s" % (name, n, what))
            b = R.spice(tag + "_b", tstop)
            try:
                rb = judge(b, vdd, period, arms, T_RAMP)
            except MeasError as e:
                B.fail("%s_b: %s" % (tag, e))

            for r, p in ((ra, "a"), (rb, "b")):
                if r["min"] is None:
                    B.fail("%s_%s: clk_out gave no pulse" % (tag, p))
                if worst["min"] is None or r["min"] < worst["min"]:
                    worst = {"min": r["min"], "at": r["min_at"], "run": tag + "_" + p}
                bad_stop += r["bad_stop"]
                bad_start += r["bad_start"]
                delays += r["delays"]
            ph = sorted(e["stop_phase"] for e in ev)
            print("# %s: f %.4f GHz, duty %.2f %%, narrowest %.1f ps (%s sweep) / %.1f ps (fine %s sweep at "
                  "phase %.3f, %d steps), held windows %d + %d, not low %d + %d, stop phases %.3f..%.3f"
                  % (tag, 1e-9 / ra["period"], 100 * ra["duty"], 1e12 * ra["min"], "16-phase", 1e12 * rb["min"],
                     wkind, wphase, len(sweep), ra["holds"], rb["holds"], ra["bad_stop"] + ra["bad_start"],
                     rb["bad_stop"] + rb["bad_start"], ph[0], ph[-1]))
            print("%s_min_pulse_pct = %.2f" % (tag, 100 * min(ra["min"], rb["min"]) / gm.T_MIN))
            print("%s_f_ghz = %.4f" % (tag, 1e-9 / ra["period"]))
            print("%s_duty_pct = %.2f" % (tag, 100 * ra["duty"]))
    if not delays:
        B.fail("no retention edge after a rise of fb")
    print("# narrowest pulse %.1f ps in %s at %.4f ns" % (1e12 * worst["min"], worst["run"], 1e9 * worst["at"]))
    print("retain_delay_min_ps = %.1f" % (1e12 * min(delays)))
    print("retain_delay_max_ps = %.1f" % (1e12 * max(delays)))
    print("stops_not_held = %d" % bad_stop)
    print("restarts_not_low = %d" % bad_start)
    print("simulation_s = %.0f" % R.total_s)
    print("min_pulse_pct = %.2f" % (100 * worst["min"] / gm.T_MIN))
    print("not_low_events = %d" % (bad_stop + bad_start))


if __name__ == "__main__":
    main()
