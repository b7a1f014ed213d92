"""The whole transistor IP in its loop, the logic in d_cosim, for the loop and match benches."""
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)
import loopmeas  # noqa: E402
from loopmeas import MeasError  # noqa: E402

F_REF = 300e6
T_REF = 1.0 / F_REF
REF_EDGE = 50e-12          # reference driver: 0 to vdd trapezoid, 50 ps edges
REF_DELAY = 0.3e-9         # reference edge 0 (its start at the driver), with rst_n low
T_CODES = 10e-9            # loop runs: edge EDGE_CODES (presets reach the DACs) 10 ns after power-up;
                           # edges 0..EDGE_CODES evenly spaced, T_REF apart from there on
                           # (doc/failures/loop-preroll-runtime.md)
T_RSTN_FALL = 50e-12       # rst_n starts high and falls (the wrapper's reset, Icarus too)
T_EDGE = 5e-12             # ring_rst and div_rst fall in 5 ps
# ngspice's own sparse solver at every corner: KLU took 14 % less time at tt with the same edges to
# 0.1 ps, but stopped ss_cold N = 15 at cycle 0 where the sparse solver ran on, and stopped tt N = 15
# there with singular-matrix warnings in the retiming flop (doc/failures/loop-corner-aborts.md)
SOLVER = ""
TMAX = 4e-12               # max step: 55 steps a period at 4.5 GHz (>= 50 for frequency); the
                           # search's decks fail to start at 7.6 ps, so every N runs at 4 ps
PHASE0 = 100e-12           # initial phase error of the lock row (size)
N_EARLY = 11               # div starts early at N = 8..N_EARLY and late above
T_HOLD_LAT = 6e-9          # latency run: the DACs settle from power-up with the ring held
RC_MID = 128

# rtl/saatick_cosim.sv, pin lists MSB first
DIN = (["ref_clk", "rst_n", "bb", "div", "fb", "stop_req", "go", "srch", "pr_rng1", "pr_rng0"]
       + ["pr_band%d" % b for b in range(7, -1, -1)] + ["pr_p%d" % b for b in range(2, -1, -1)]
       + ["pr_int%d" % b for b in range(7, -1, -1)])
DOUT_A = (["therm%d" % b for b in range(14, -1, -1)] + ["prop_en_s", "prop_en_l", "rng1", "rng0", "p2", "p1", "p0",
          "l_ring_rst", "l_div_rst", "clk_retain", "clk_dis"] + ["state%d" % b for b in range(3, -1, -1)])
DOUT_B = (["band%d" % b for b in range(7, -1, -1)] + ["rc%d" % b for b in range(7, -1, -1)]
          + ["lock", "gear"] + ["integ%d" % b for b in range(11, -1, -1)])
# its timing, in reference edges counted from edge 1 (the first with rst_n high; edge 0 resets):
# rng, band and p take the presets at EDGE_CODES; go seen at edge G >= GO_FIRST starts the loop at
# G + GO_LEAD (loop cycle 0); the logic releases the ring at edge 8 and requests the release of
# retention at edge 9 (the bench releases the ring itself)
EDGE_CODES = 6
GO_LEAD = 3
GO_FIRST = 6
CYCLE0_MIN = 9
DAC_SETTLE = 3e-9          # from the codes' edge to the ring's release
T_END = 0.3e-9             # a loop run ends this long after ref_clk's edge at its last cycle
LAG_MAX = 0.1e-9           # bound on ref_clk's lag behind the driver (49 to 57 ps measured): the loop
                           # run is started before the latency run has measured it
LAT_MAX = 2e-9             # bound on the release-to-div latency (185 to 283 ps measured), same reason

SAVE = ["v(ref_clk)", "v(div)", "v(clk_out)", "v(a_lock)", "v(a_gear)", "v(a_cnt)", "v(a_int)",
        "v(a_rc)", "v(clk_retain)", "i(Vip)"]
WAVES = ["ref_clk", "div", "clk_out", "lock", "gear", "cnt", "integ", "rc", "clk_retain", "i_vdd"]


class SimError(RuntimeError):
    pass


def phase0_for(nmul):
    """The lock row's start: div 100 ps early at N = 8 and late at N = 15, so both signs of the
    acquisition are run at every corner."""
    return -PHASE0 if nmul <= N_EARLY else PHASE0


def solver_for(corner):
    return SOLVER


def bits(v, n):
    return [(int(v) >> (n - 1 - i)) & 1 for i in range(n)]


def saatick_ports(path):
    """Ports of `.subckt saatick` after vdd vss, continuation lines joined."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+saatick\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        raise SimError("%s has no .subckt saatick" % path)
    ports = m.group(1).replace("\n+", " ").split()
    if ports[:2] != ["vdd", "vss"]:
        raise SimError("%s: saatick's first ports are %s, not vdd vss" % (path, " ".join(ports[:2])))
    return ports[2:]


def wrapper_widths(path):
    """Widths of din, dout_a and dout_b in the wrapper, to catch a pin map that no longer fits."""
    with open(path) as f:
        text = f.read()
    w = {}
    for name in ("din", "dout_a", "dout_b"):
        m = re.search(r"(input|output)\s+logic\s*\[(\d+):0\]\s*%s\b" % name, text)
        if not m:
            raise SimError("%s: no port %s" % (path, name))
        w[name] = int(m.group(2)) + 1
    return w


def ref_pwl(edges, vdd):
    """The reference driver's PWL from the start times of its rising edges (high for half the
    period that follows, 50 ps edges)."""
    pts = [(0.0, 0.0)]
    for k, te in enumerate(edges):
        per = edges[k + 1] - te if k + 1 < len(edges) else T_REF
        tf = te + per / 2
        pts += [(te, 0.0), (te + REF_EDGE, vdd), (tf, vdd), (tf + REF_EDGE, 0.0)]
    body = " ".join("%.9e %.4g" % p for p in pts)
    return "Vrefsrc refsrc 0 pwl(%s)\n" % body


class TransLoop:
    def __init__(self, root, header, netlist, run, corner, vdd, nmul, tmax=None, log=print):
        self.root, self.header, self.netlist, self.run = root, header, netlist, run
        self.corner, self.vdd, self.nmul, self.log = corner, vdd, nmul, log
        self.f_t = nmul * F_REF
        self.tmax = tmax if tmax else TMAX
        self.solver = solver_for(corner)
        self.kit = os.path.join(run, "kit.sp")
        self.cosim = os.path.join(run, "saatick_cosim.so")
        self.parents = [os.path.join(root, "cells", c + ".sp") for c in ("ring", "osc", "divider", "saatick")]
        self.decks = os.path.join(root, "benches", "loop")
        for f in [header, netlist] + self.parents:
            if not os.path.isfile(f):
                raise SimError("missing file %s" % f)
        self.ports = saatick_ports(self.parents[-1])
        w = wrapper_widths(os.path.join(root, "rtl", "saatick_cosim.sv"))
        if (w["din"], w["dout_a"], w["dout_b"]) != (len(DIN), len(DOUT_A), len(DOUT_B)):
            raise SimError("rtl/saatick_cosim.sv has din %d, dout_a %d, dout_b %d bits; the pin map here "
                           "%d, %d, %d" % (w["din"], w["dout_a"], w["dout_b"], len(DIN), len(DOUT_A), len(DOUT_B)))
        self.has_rc = "rc7" in self.ports
        self.sim_s = 0.0
        self.ref_lag = None
        self.stats = {}

    # ------------------------------------------------------------ set-up
    def setup(self):
        self.setup_start()
        return self.setup_wait()

    def setup_start(self):
        """Kit cells, then the logic's build for d_cosim started in the background (it needs no
        codes: the band search runs beside it)."""
        os.makedirs(self.run, exist_ok=True)
        with open(os.path.join(self.run, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n"
                    % os.environ.get("PDK_ROOT", "/opt/pdk"))
        r = subprocess.run([sys.executable, os.path.join(self.root, "benches/lib/kitcells.py"), self.kit,
                            "DFFLQNx1_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], capture_output=True, text=True)
        if r.returncode != 0:
            raise SimError("kit cells: %s" % r.stderr.strip())
        self.build = subprocess.Popen(["bash", os.path.join(self.root, "benches/lib/cosim.sh"), self.run],
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    def setup_wait(self):
        out, err = self.build.communicate()
        if self.build.returncode != 0:
            raise SimError("logic build for d_cosim: %s" % (err.strip() or out.strip()))
        return out.strip()

    # ------------------------------------------------------------ decks
    def render(self, tpl, **subs):
        with open(os.path.join(self.decks, tpl)) as f:
            text = f.read()
        subs.update(HEADER=self.header, NETLIST=self.netlist, KIT=self.kit, SOLVER=self.solver,
                    PARENTS="\n".join(".include %s" % p for p in self.parents),
                    IP_PORTS=" ".join(self.ports))
        for k, v in subs.items():
            text = text.replace("@%s@" % k, str(v))
        left = re.findall(r"@[A-Z_0-9]+@", text)
        if left:
            raise SimError("deck %s: %s not filled" % (tpl, ", ".join(sorted(set(left)))))
        return text

    def spice(self, name, text, tstop):
        return self.spice_finish(self.spice_start(name, text))

    def spice_start(self, name, text, pipe=False):
        """ngspice on the deck in the background: batch, or with its commands on stdin (pipe)."""
        with open(os.path.join(self.run, name + ".sp"), "w") as f:
            f.write(text)
        log = open(os.path.join(self.run, name + ".log"), "w")
        p = subprocess.Popen(["ngspice", "-p" if pipe else "-b", name + ".sp"], cwd=self.run, stdout=log,
                             stderr=subprocess.STDOUT, stdin=subprocess.PIPE if pipe else subprocess.DEVNULL,
                             text=True)
        log.close()
        return dict(name=name, proc=p, t0=time.time())

    def spice_send(self, h, lines):
        try:
            h["proc"].stdin.write("".join(l + "\n" for l in lines))
            h["proc"].stdin.flush()
        except (BrokenPipeError, OSError):
            pass  # ngspice ended early: spice_finish reads why from its log

    def spice_finish(self, h):
        p, name = h["proc"], h["name"]
        if p.stdin:
            try:
                p.stdin.close()
            except (BrokenPipeError, OSError):
                pass
        p.wait()
        self.sim_s += time.time() - h["t0"]
        with open(os.path.join(self.run, name + ".log")) as f:
            log = f.read()
        if p.returncode != 0:
            raise SimError("ngspice exited %d on %s.sp (see %s.log)" % (p.returncode, name, name))
        for bad in ("Timestep too small", "simulation(s) aborted", "Error", "error:"):
            if bad in log:
                raise SimError("%s.log says '%s'" % (name, bad))
        return log

    @staticmethod
    def spice_kill(h):
        if h and h["proc"].poll() is None:
            h["proc"].kill()
            h["proc"].wait()

    def codes_lines(self, codes):
        """Constant code sources (latency run)."""
        lv = lambda b: "{vdd}" if b else "0"
        s = ["Vrng%d rng%d 0 %s" % (1 - i, 1 - i, lv(b)) for i, b in enumerate(bits(codes["rng"], 2))]
        s += ["Vband%d band%d 0 %s" % (7 - i, 7 - i, lv(b)) for i, b in enumerate(bits(codes["band"], 8))]
        s += ["Vtherm%d therm%d 0 %s" % (j, j, lv(j < codes["therm"])) for j in range(15)]
        s += ["Vprs prop_en_s 0 0", "Vprl prop_en_l 0 0"]
        s += ["Vp%d p%d 0 %s" % (2 - i, 2 - i, lv(b)) for i, b in enumerate(bits(self.nmul - 8, 3))]
        if self.has_rc:
            s += ["Vrc%d rc%d 0 %s" % (7 - i, 7 - i, lv(b)) for i, b in enumerate(bits(RC_MID, 8))]
        return "\n".join(s)

    def ref_edges(self, n, step=None, pre=False):
        """Start times of reference edges 0..n-1, T_REF apart; pre: edges 0..EDGE_CODES evenly
        spaced up to T_CODES (the held pre-roll of a loop run); step = (edge, kind, size): from that
        edge on, a phase step (kind 'phase', size in s, later) or a frequency step (kind 'freq', size
        relative, e.g. 1e-3)."""
        e = REF_DELAY + np.arange(n) * T_REF
        if pre:
            k = np.arange(n)
            t_pre = (T_CODES - REF_DELAY) / EDGE_CODES
            e = np.where(k <= EDGE_CODES, REF_DELAY + k * t_pre, T_CODES + (k - EDGE_CODES) * T_REF)
        if step is not None:
            k, kind, size = step
            if kind == "phase":
                e[k:] += size
            elif kind == "freq":
                e[k:] = e[k] + np.arange(n - k) * T_REF / (1 + size)
            else:
                raise SimError("reference step kind %r" % kind)
        return e

    # ------------------------------------------------------------ runs
    def latency(self, codes, tag="lat"):
        return self.latency_finish(self.latency_start(codes, tag))

    def latency_start(self, codes, tag="lat"):
        """At constant codes: the time from the release of ring_rst and div_rst to div's first
        rising edge, and ref_clk's lag behind the reference driver's edge start (self.ref_lag),
        started in the background; latency_finish returns the latency."""
        t_rel = T_HOLD_LAT
        tstop = t_rel + 1.5e-9 + 2 / self.f_t
        edges = self.ref_edges(int(tstop / T_REF) + 2)
        with open(os.path.join(self.run, "refsrc_%s.inc" % tag), "w") as f:
            f.write(ref_pwl(edges, self.vdd))
        text = self.render("latency.sp", CODES=self.codes_lines(codes), T_REL=t_rel, T_REL_END=t_rel + T_EDGE,
                           REFSRC="refsrc_%s.inc" % tag, TSTOP="%.6g" % tstop, TMAX="%.4g" % self.tmax,
                           OUT=tag + ".txt")
        h = self.spice_start(tag, text)
        h.update(t_rel=t_rel, tstop=tstop, edges=edges)
        return h

    def latency_finish(self, h):
        self.spice_finish(h)
        tag, t_rel, tstop, edges = h["name"], h["t_rel"], h["tstop"], h["edges"]
        a = loopmeas.read_wrdata(os.path.join(self.run, tag + ".txt"), 4, tstop)
        d = loopmeas.crossings(a[:, 0], a[:, 1], self.vdd / 2)
        d = d[d > t_rel]
        fbe = loopmeas.crossings(a[:, 0], a[:, 2], self.vdd / 2)
        fbe = fbe[fbe > t_rel]
        if len(d) < 1 or len(fbe) < 3:
            raise MeasError("%s: %d div and %d fb rising edges after the release" % (tag, len(d), len(fbe)))
        r = loopmeas.crossings(a[:, 0], a[:, 3], self.vdd / 2)
        lag = [x - e for x in r for e in edges if 3e-9 < e and 0 < x - e < T_REF / 4]
        if not lag:
            raise MeasError("%s: no ref_clk edge after 3 ns" % tag)
        if max(lag) - min(lag) > 1e-12:
            raise MeasError("%s: ref_clk's lag behind the driver varies by %.3g ps" % (tag, (max(lag) - min(lag)) * 1e12))
        self.ref_lag = float(np.mean(lag))
        return float(d[0] - t_rel)

    def schedule(self, lat, phase0=PHASE0, lag=None):
        """Loop cycle 0 (a reference edge, counted from 1) and the edge G at which go is seen: the
        first edge at which the ring can be released so that div's first rising edge comes phase0
        after ref_clk's (div late), DAC_SETTLE after the codes reach the DACs."""
        lag = self.ref_lag if lag is None else lag
        j = max(CYCLE0_MIN, GO_FIRST + GO_LEAD)
        while T_CODES + (j - EDGE_CODES) * T_REF + lag + phase0 - lat < T_CODES + DAC_SETTLE:
            j += 1
        return j, j - GO_LEAD

    @staticmethod
    def control_times(edges, g):
        """rst_n's rise (before edge 1) and go's (before edge g): three quarters into the reference
        interval, clear of the reference's falling edge at its middle; two breakpoints a rounding
        apart collapse the time step (doc/failures/loop-corner-aborts.md)."""
        return (edges[0] + 0.75 * (edges[1] - edges[0]), edges[g - 1] + 0.75 * (edges[g] - edges[g - 1]))

    def loop(self, codes, lat, cycles=64, step=None, phase0=PHASE0, tag="loop"):
        """The loop from the preset codes (rng, band, therm; the logic's preset writer applies
        them), ring and divider released by the bench, phase0 of initial phase error. Returns
        (t, waves, t0, schedule): t0 is cycle 0's ref_clk edge (50 % at ref_clk)."""
        if self.ref_lag is None:
            raise SimError("loop before latency: ref_clk's lag is not measured")
        return self.loop_finish(self.loop_start(codes, cycles, step, phase0, tag), lat)

    def loop_start(self, codes, cycles=64, step=None, phase0=PHASE0, tag="loop"):
        """The loop run started before its release is known: ngspice runs the held pre-roll up to
        the driver's start of the edge before cycle 0 (a corner of the reference, so the stop adds
        no time point) and waits there; loop_finish, given the latency, sets the release and lets
        it run on. Both parts of the schedule that need the latency and ref_clk's lag are taken at
        their bounds (LAT_MAX, LAG_MAX) and checked in loop_finish."""
        j, g = self.schedule(LAT_MAX, phase0, lag=0.0)
        n_edges = j + cycles + 2
        edges = self.ref_edges(n_edges, None if step is None else (j + step[0],) + tuple(step[1:]), pre=True)
        with open(os.path.join(self.run, "refsrc_%s.inc" % tag), "w") as f:
            f.write(ref_pwl(edges, self.vdd))
        t_rstn, t_go = self.control_times(edges, g)
        # the last edge the figures read is ref_clk's at cycle `cycles`: the run ends T_END past it
        # at the longest lag
        tstop = edges[j + cycles] + LAG_MAX + T_END
        # the release's ramp is set at the hold: its PWL carries a corner at the end of the driver's
        # rising edge before cycle 0 (a corner of the reference), from which ngspice takes its next
        # corner as the next breakpoint; until then the release lies past the run's end
        t_hold, t_hold_end = "%.9e" % edges[j - 1], "%.9e" % (edges[j - 1] + REF_EDGE)
        t_far = tstop + 1e-9
        din_a = []
        for p in DIN:
            if p.startswith("pr_"):
                name = p[3:]
                if name.startswith("rng"):
                    v = bits(codes["rng"], 2)[1 - int(name[3:])]
                elif name.startswith("band"):
                    v = bits(codes["band"], 8)[7 - int(name[4:])]
                elif name.startswith("p"):
                    v = bits(self.nmul - 8, 3)[2 - int(name[1:])]
                else:
                    v = bits(int(round(codes["therm"] * 16)), 8)[7 - int(name[3:])]
                din_a.append("hi" if v else "lo")
            elif p == "srch":
                din_a.append("lo")
            else:
                din_a.append(p)
        dout = DOUT_A + DOUT_B
        drive = [p for p in dout if p in self.ports]
        obs = [p for p in dout if p not in self.ports]
        rc_tie = ""
        if self.has_rc and "rc7" not in dout:
            rc_tie = "\n".join("Vrc%d rc%d 0 %s" % (7 - i, 7 - i, "{vdd}" if b else 0)
                               for i, b in enumerate(bits(RC_MID, 8)))
        rc_src = [p for p in dout if p.startswith("rc")]
        rc_node = lambda p: p if p in self.ports else "a_" + p
        text = self.render(
            "loop.sp", RC_TIE=rc_tie, T_HOLD=t_hold, T_HOLD_END=t_hold_end,
            T_REL="%.6e" % t_far, T_REL_END="%.6e" % (t_far + T_EDGE),
            T_RSTN_FALL="%.6e" % T_RSTN_FALL, T_RSTN_FALL_END="%.6e" % (T_RSTN_FALL + 10e-12),
            T_RSTN="%.6e" % t_rstn, T_RSTN_END="%.6e" % (t_rstn + 10e-12),
            T_GO="%.6e" % t_go, T_GO_END="%.6e" % (t_go + 10e-12),
            DIN_A=" ".join(din_a), DIN_D=" ".join("d_" + p for p in DIN), DOUT_D=" ".join("d_" + p for p in dout),
            DRIVE_D=" ".join("d_" + p for p in drive), DRIVE_A=" ".join(drive),
            OBS_D=" ".join("d_" + p for p in obs), OBS_A=" ".join("a_" + p for p in obs),
            COSIM=self.cosim, REFSRC="refsrc_%s.inc" % tag,
            CNT_SUM="+".join("V(therm%d)" % k for k in range(15)),
            INT_SUM="+".join("%d*V(a_integ%d)" % (2 ** b, b) for b in range(12)),
            RC_SUM="+".join("%d*V(%s)" % (2 ** int(p[2:]), rc_node(p)) for p in rc_src) if rc_src else "%d*{vdd}" % RC_MID,
            SAVE=" ".join(SAVE), TSTOP="%.6e" % tstop, TMAX="%.4g" % self.tmax)
        h = self.spice_start(tag, text, pipe=True)
        h.update(j=j, g=g, edges=edges, phase0=phase0, tstop=tstop, t_go=t_go, t_hold_end=t_hold_end)
        return h

    def loop_finish(self, h, lat):
        """The release from the latency and ref_clk's lag, the rest of the loop run, its waves."""
        tag, j, g, edges, phase0, tstop = h["name"], h["j"], h["g"], h["edges"], h["phase0"], h["tstop"]
        try:
            if self.ref_lag is None:
                raise SimError("loop before latency: ref_clk's lag is not measured")
            if not (0 <= self.ref_lag <= LAG_MAX and 0 <= lat <= LAT_MAX):
                raise SimError("ref_clk's lag %.1f ps or the latency %.1f ps lies outside the bounds the loop "
                               "run was started with (0..%.0f ps, 0..%.0f ps)"
                               % (self.ref_lag * 1e12, lat * 1e12, LAG_MAX * 1e12, LAT_MAX * 1e12))
            if self.schedule(lat, phase0) != (j, g):
                raise SimError("the schedule at latency %.1f ps differs from the bound's" % (lat * 1e12))
            # the ref_clk edge lags the driver's start by the refbuf and the pin's RC; it is measured in
            # the latency run, and the release is timed from the driver: the lock row's 100 ps is taken
            # from cycle 0's measured ref_clk edge (printed)
            t_drv = edges[j]
            t_rel = t_drv + self.ref_lag + phase0 - lat
            if not t_rel > float(h["t_hold_end"]) + 10 * T_EDGE:
                raise SimError("the release at %.4g s comes before the hold ends (%s s)" % (t_rel, h["t_hold_end"]))
            pwl = "[ 0 %r %s %r %.6e %r %.6e 0 ]" % (self.vdd, h["t_hold_end"], self.vdd, t_rel, self.vdd,
                                                     t_rel + T_EDGE)
            self.spice_send(h, ["alter @vrst[pwl] = " + pwl, "alter @vdrst[pwl] = " + pwl, "delete all", "resume",
                                "rusage traniter tranpoints accept rejected trantime",
                                "wrdata %s.txt %s" % (tag, " ".join(SAVE)), "quit"])
        except Exception:
            self.spice_kill(h)
            raise
        log = self.spice_finish(h)
        if "hold reached" not in log:
            raise SimError("%s.log: the run never reached its hold" % tag)
        self.stats = {k: int(m.group(1)) for k, m in
                      (("timepoints", re.search(r"^Transient timepoints = (\d+)", log, re.M)),
                       ("rejected", re.search(r"^Rejected timepoints = (\d+)", log, re.M)),
                       ("iterations", re.search(r"^Transient iterations = (\d+)", log, re.M))) if m}
        a = loopmeas.read_wrdata(os.path.join(self.run, tag + ".txt"), len(SAVE) + 1, tstop)
        w = {k: a[:, i + 1] for i, k in enumerate(WAVES)}
        r = loopmeas.crossings(a[:, 0], w["ref_clk"], self.vdd / 2)
        near = r[np.abs(r - t_drv - self.ref_lag) < T_REF / 4]
        if len(near) != 1:
            raise MeasError("%s: no single ref_clk edge at cycle 0 (driver edge %.4g s)" % (tag, t_drv))
        return a[:, 0], w, float(near[0]), dict(edge0=j, g=g, t_rel=t_rel, t_go=h["t_go"], tstop=tstop)


def step_response(tl, codes, lat, kind, size, at_cycle, after=64, tag=None):
    """The loop from the preset codes (as the lock row: 100 ps, acquisition gear), a reference step
    at loop cycle at_cycle (kind 'phase': reference edges later by size seconds, e.g. 30e-12;
    'freq': its frequency times 1 + size, e.g. 1e-3), `after` cycles on. Returns a dict of per-cycle
    arrays from cycle 0 (phase_error s, div minus ref_clk; integral units, 4.8; lock; tracking;
    rc) and at_cycle."""
    cycles = at_cycle + after
    t, w, t0, sched = tl.loop(codes, lat, cycles, step=(at_cycle, kind, size), tag=tag or "step_" + kind)
    r = loopmeas.crossings(t, w["ref_clk"], tl.vdd / 2)
    r = r[r > t0 - T_REF / 2][:cycles]
    if len(r) < cycles:
        raise MeasError("%d ref_clk edges from cycle 0, %d needed" % (len(r), cycles))
    d = loopmeas.crossings(t, w["div"], tl.vdd / 2)
    tm = np.append((r[:-1] + r[1:]) / 2, r[-1] + T_REF / 2)
    out = {"phase_error": loopmeas.phase_errors(r, d, T_REF), "integral": np.interp(tm, t, w["integ"]),
           "lock": np.interp(tm, t, w["lock"]) > tl.vdd / 2, "tracking": np.interp(tm, t, w["gear"]) > tl.vdd / 2,
           "rc": np.interp(tm, t, w["rc"]), "at_cycle": at_cycle, "schedule": sched}
    return out
