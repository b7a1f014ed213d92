"""The band search on the transistor ring and divider, shared by the tuning and loop benches."""
import json
import math
import os
import re
import select
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

F_REF = 300e6
T_REF = 1.0 / F_REF
NS = tuple(range(8, 16))
TSTEP, TMAX = 1e-12, 2e-12        # trap, max step 2 ps: >= 100 steps a cycle at 5 GHz
T_EDGE = 5e-12                    # release edge of ring_rst = div_rst
T_HOLD = 100e-12                  # held start from the converged operating point
T_HOLD_UIC = 16e-9                # held start from zero (fallback): the bias settles under the hold
SETTLE_TOL = 5e-5                 # ictrl moved less than this over the last quarter of a hold from zero
SETTLE, PER = 2, 4                # periods skipped after release, periods averaged
SETTLE_END, PER_END = 1, 2        # the same at the range ends
MARGIN = 1.5                      # periods a run goes on past the last one needed (f guessed)
MARGIN_FIT = 0.5                  # the same where the expected f comes from a measured curve
RC_MID = 128                      # recentring bank during the search
OP_TIMEOUT = 120                  # s, one operating point in the server
ICOMP_TOL = 1e-3                  # icomp of one band at two counts (1e-5 apart when both converge alike)
LO, HI = (0, 0, 0), (3, 255, 15)  # the lowest and highest codes: the range rows
FIXED = (1, 128, 8)               # middle code of the first curve
# first guess of the start latency, only to place the first runs near each N's threshold (the
# measured delta is 178 to 215 ps at tt)
DELTA_GUESS = 200e-12


# Tran ladder: rshunt 1 TOhm (0.7 pA a node); 10 GOhm where the held divider's operating point is singular
# (cold corners: its stack nodes sit on leakage alone; f moves by 0.012 % at 1.3 GHz, tt); the same with KLU
# (its held operating point converges where Sparse's does not: ff_cold s107 at icomp 6.92 uA; f within 8e-7
# of Sparse at tt); from zero
TRAN_LADDER = (("rshunt=1e12", False), ("rshunt=1e10", False), ("rshunt=1e10 klu", False), ("rshunt=1e12", True))
# DC ladder: gmin stepping at once with KLU (0.35 s a point against 0.48 with Sparse 1.3, ictrl within 2.5e-5 of
# it at tt); the same with Sparse (fails at other points: ss_cold); with 10 GOhm shunts (ictrl 3e-5 apart at
# ss_cold); plain Newton first; then the settling transient. No step runs ngspice's transient operating point
# (optran): it failed after up to 30 s a point at ss_cold (doc/failures/tuning-op-fallback-cost.md)
OP_LADDER = ("noopiter rshunt=1e12 klu", "noopiter rshunt=1e12", "noopiter rshunt=1e10", "rshunt=1e12")


class Unmeasured(Exception):
    pass


# ---------------------------------------------------------------- measurements
def rises(t, v, th, after=0.0):
    """Rising crossings of th after `after`, linear between the simulator's points."""
    if len(t) != len(v):
        raise Unmeasured("time and value columns differ in length (%d, %d)" % (len(t), len(v)))
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if not (math.isfinite(a) and math.isfinite(b) and math.isfinite(t[i])):
            raise Unmeasured("waveform holds a value that is not finite at t = %g" % t[i])
        if t[i] < t[i - 1]:
            raise Unmeasured("time goes back at t = %g" % t[i])
        if t[i] > after and a < th <= b:
            out.append(t[i - 1] + (th - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def period_avg(r, skip, per):
    """Mean period of `per` periods after the first `skip` (None when the edges are too few)."""
    if skip < 0 or per < 1:
        raise ValueError("skip %r, per %r" % (skip, per))
    if len(r) < skip + per + 1:
        return None
    p = (r[skip + per] - r[skip]) / per
    if not p > 0:
        raise Unmeasured("edges not increasing")
    return p


def read_table(path, ncol):
    """Rows of `ncol` numbers (wrdata); a row that is short or not numeric fails."""
    if not os.path.isfile(path):
        raise Unmeasured("no file %s" % os.path.basename(path))
    rows = []
    with open(path) as f:
        for k, line in enumerate(f):
            p = line.split()
            if not p:
                continue
            if len(p) < ncol:
                raise Unmeasured("%s line %d: %d columns, %d needed" % (os.path.basename(path), k + 1, len(p), ncol))
            try:
                row = [float(x) for x in p[:ncol]]
            except ValueError:
                raise Unmeasured("%s line %d is not numeric" % (os.path.basename(path), k + 1))
            if not all(math.isfinite(x) for x in row):
                raise Unmeasured("%s line %d holds a value that is not finite" % (os.path.basename(path), k + 1))
            rows.append(row)
    if not rows:
        raise Unmeasured("%s is empty" % os.path.basename(path))
    return rows


def landing(fk, target):
    """Thermometer count with its fraction at which f = target, linear between adjacent measured counts.
    fk: {count: f}. None when the target lies outside f(0)..f(15) (no code reaches it) or the counts
    taken do not bracket it."""
    for k, f in fk.items():
        if not (isinstance(k, int) and 0 <= k <= 15 and math.isfinite(f) and f > 0):
            raise Unmeasured("thermometer point %r: %r" % (k, f))
    ks = sorted(fk)
    for a, b in zip(ks, ks[1:]):
        if fk[b] <= fk[a]:
            raise Unmeasured("f does not rise with the thermometer count (%d: %.6g, %d: %.6g)" % (a, fk[a], b, fk[b]))
    for a, b in zip(ks, ks[1:]):
        if fk[a] <= target <= fk[b]:
            return a + (b - a) * (target - fk[a]) / (fk[b] - fk[a])
    return None


def worst(values, high):
    """The worst of a list of numbers (highest if high); any missing or not finite fails."""
    if not values:
        raise Unmeasured("no values")
    for v in values:
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise Unmeasured("value %r is not a number" % (v,))
    return max(values) if high else min(values)


class Curve:
    """f(ictrl): monotone cubic (PCHIP) in log f against log ictrl through measured points. It is
    never extended: an ictrl outside the points fails."""

    def __init__(self, pts):
        kept = []
        for i, f in sorted(pts):
            if not (i > 0 and f > 0 and math.isfinite(i) and math.isfinite(f)):
                raise Unmeasured("f(ictrl) point (%r, %r)" % (i, f))
            if not kept or math.log(i / kept[-1][0]) > 2e-3:
                kept.append((i, f))
        if len(kept) < 2:
            raise Unmeasured("f(ictrl) needs two points, %d given" % len(kept))
        self.pts = kept
        self.x = [math.log(p[0]) for p in kept]
        self.y = [math.log(p[1]) for p in kept]
        for j in range(1, len(self.x)):
            if self.y[j] <= self.y[j - 1]:
                raise Unmeasured("f(ictrl) is not monotone at %.4g A (%.5g Hz)" % kept[j])
        n = len(self.x)
        h = [self.x[j + 1] - self.x[j] for j in range(n - 1)]
        d = [(self.y[j + 1] - self.y[j]) / h[j] for j in range(n - 1)]
        m = [0.0] * n
        m[0], m[-1] = d[0], d[-1]
        for j in range(1, n - 1):
            w1, w2 = 2 * h[j] + h[j - 1], h[j] + 2 * h[j - 1]
            m[j] = (w1 + w2) / (w1 / d[j - 1] + w2 / d[j])
        self.h, self.m = h, m

    def f(self, i):
        if not (i > 0 and math.isfinite(i)):
            raise Unmeasured("ictrl %r" % (i,))
        x = math.log(i)
        if x < self.x[0] - 1e-12 or x > self.x[-1] + 1e-12:
            raise Unmeasured("ictrl %.6g A lies outside the measured f(ictrl), %.6g to %.6g A"
                             % (i, self.pts[0][0], self.pts[-1][0]))
        x = min(max(x, self.x[0]), self.x[-1])
        k = 0
        while k < len(self.x) - 2 and x > self.x[k + 1]:
            k += 1
        hk, s = self.h[k], (x - self.x[k]) / self.h[k]
        h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
        return math.exp(h00 * self.y[k] + h10 * hk * self.m[k] + h01 * self.y[k + 1] + h11 * hk * self.m[k + 1])

    def clamp(self, i):
        """i held inside the points: for a current estimated from a neighbouring code, which can
        overshoot the extreme codes' own current by the estimate's error."""
        return min(max(i, self.pts[0][0]), self.pts[-1][0])

    def inv(self, f):
        lo, hi = math.exp(self.x[0]), math.exp(self.x[-1])
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            if self.f(mid) < f:
                lo = mid
            else:
                hi = mid
        return math.sqrt(lo * hi)


# ---------------------------------------------------------------- simulation
class Sim:
    """Decks from benches/tuning/*.sp, run by ngspice in one folder, with fallbacks counted."""

    def __init__(self, root, header, netlist, run, corner, vdd, log=print):
        self.root, self.header, self.netlist, self.run = root, header, netlist, run
        self.corner, self.vdd, self.log = corner, vdd, log
        self.tpl = os.path.join(root, "benches", "tuning")
        os.makedirs(run, exist_ok=True)
        for f in (header, netlist, os.path.join(root, "cells/ring.sp"), os.path.join(root, "cells/osc.sp"),
                  os.path.join(root, "cells/divider.sp")):
            if not os.path.isfile(f):
                raise Unmeasured("missing file %s" % f)
        with open(os.path.join(run, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\nosdi %s\n"
                    % os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi"))
        self.kit = os.path.join(run, "kit.sp")
        r = subprocess.run([sys.executable, os.path.join(root, "benches/lib/kitcells.py"), self.kit,
                            "BUFx12f_ASAP7_75t_R"], capture_output=True, text=True)
        if r.returncode != 0:
            raise Unmeasured("kitcells.py could not extract the kit cells: %s" % r.stderr.strip())
        with open(netlist) as f:
            subs = set(m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", f.read(), re.M | re.I))
        for c in ("bias", "banddac", "tdac", "ringbias", "csi", "cgate", "outbuf", "tspc23", "divbuf"):
            if c not in subs:
                raise Unmeasured("the netlist %s has no subcircuit %s" % (netlist, c))
        self.rcdac = "rcdac" in subs
        if not self.rcdac and os.path.isfile(os.path.join(root, "cells/rcdac.sp")):
            raise Unmeasured("cells/rcdac.sp exists but the bench's netlist has no rcdac (add it to the bench's cells)")
        with open(os.path.join(root, "cells/ring.sp")) as f:
            inst = [l.split() for l in f if l[:1].upper() in ("X", "N", "M")]
        if not inst or inst[0][-1].lower() != "ringbias":
            raise Unmeasured("cells/ring.sp must instantiate ringbias first (the DC decks reproduce its mismatch draws)")
        self.servers = []
        self.tran_floor = 0
        self.op_dev = 0.0
        self.op_stray = 0
        self.n_ops = 0
        self.op_fallback = [0] * (len(OP_LADDER) + 1)
        self.tran_level = [0] * len(TRAN_LADDER)
        self.runs = 0
        self.t_ops = self.t_tran = self.t_search = 0.0  # seconds in operating points, transients, the search

    def render(self, tpl, seed, title, opts, control, **subs):
        with open(os.path.join(self.tpl, tpl)) as f:
            text = f.read()
        rc = ""
        if self.rcdac:
            with open(os.path.join(self.tpl, "rcdac.sp")) as f:
                rc = f.read().rstrip("\n")
        # a seed's option before the header's: ngspice keeps the first seed option
        subs.update(TITLE="%s, corner %s, %s" % (title, self.corner, "nominal" if seed is None else "seed %d" % seed),
                    SEED="" if seed is None else ".option seed=%d" % seed, HEADER=self.header,
                    VTMIS="0" if seed is None else "0.01", OPTS=opts, NETLIST=self.netlist, KIT=self.kit,
                    ROOT=self.root, RCDAC=rc,
                    CONTROL=".control\nset noaskquit\nset wr_singlescale\nset numdgt=12\n%s\nquit\n.endc"
                    % "\n".join(control) if control is not None else "")
        for k, v in subs.items():
            text = text.replace("@%s@" % k, str(v))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise RuntimeError("template %s: %s not filled" % (tpl, ", ".join(sorted(set(left)))))
        return text

    def spice(self, name, text):
        for srv in self.servers:  # one ngspice at a time: an idle operating-point server is stopped
            srv.close()
        path = os.path.join(self.run, name + ".sp")
        with open(path, "w") as f:
            f.write(text)
        self.runs += 1
        with open(os.path.join(self.run, name + ".log"), "w") as log:
            r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.run, stdout=log, stderr=subprocess.STDOUT)
        return r.returncode

    # ------------------------------------------------------------ code levels
    def levels(self, code):
        r, b, k = code
        lv = {"vrng%d" % j: self.vdd * (r >> j & 1) for j in range(2)}
        lv.update({"vband%d" % j: self.vdd * (b >> j & 1) for j in range(8)})
        lv.update({"vtherm%d" % j: self.vdd * (j < k) for j in range(15)})
        return lv

    def alters(self, code, prev=None):
        old = self.levels(prev) if prev is not None else {}
        return ["alter %s = %g" % (n, v) for n, v in sorted(self.levels(code).items()) if old.get(n, 0.0) != v]


class OpServer:
    """Operating points of the DAC chain for one sample, one ngspice in pipe mode per ladder step;
    a point that no step converges is settled from zero in a transient and accepted only when settled."""

    def __init__(self, sim, seed, tag):
        self.sim, self.seed, self.tag = sim, seed, tag
        self.memo, self.proc, self.prev = {}, [None] * len(OP_LADDER), [None] * len(OP_LADDER)
        self.buf = [b""] * len(OP_LADDER)
        self.start, self.fails, self.logf = 0, [0] * len(OP_LADDER), [None] * len(OP_LADDER)
        sim.servers.append(self)

    def _start(self, lv):
        name = "%s_op%d" % (self.tag, lv)
        text = self.sim.render("dacop.sp", self.seed, "DC operating points", OP_LADDER[lv], None)
        with open(os.path.join(self.sim.run, name + ".sp"), "w") as f:
            f.write(text)
        self.sim.runs += 1
        self.proc[lv] = subprocess.Popen(["ngspice", "-p", name + ".sp"], cwd=self.sim.run, stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.logf[lv] = open(os.path.join(self.sim.run, name + ".log"), "ab")
        self.buf[lv], self.prev[lv] = b"", None
        # no operating point by transient (ngspice's last resort, 10 us in 100 ns steps): it fails here
        # after up to 30 s; a point no step converges is settled by _settle, which checks it settled
        self._cmd(lv, ["set numdgt=12", "optran %d 1 1 0 0 0" % (0 if "noopiter" in OP_LADDER[lv] else 1)])

    def _cmd(self, lv, lines):
        p = self.proc[lv]
        p.stdin.write(("\n".join(lines + ["echo @@DONE@@"]) + "\n").encode())
        p.stdin.flush()
        out, t0 = [], time.time()
        while True:
            while b"\n" in self.buf[lv]:
                line, self.buf[lv] = self.buf[lv].split(b"\n", 1)
                self.logf[lv].write(line + b"\n")
                s = line.decode(errors="replace").strip()
                if s == "@@DONE@@":
                    return out
                out.append(s)
            left = OP_TIMEOUT - (time.time() - t0)
            if left <= 0 or not select.select([p.stdout], [], [], left)[0]:
                self._stop(lv)
                raise TimeoutError("no answer in %d s" % OP_TIMEOUT)
            chunk = os.read(p.stdout.fileno(), 65536)
            if not chunk:
                self._stop(lv)
                raise EOFError("ngspice ended")
            self.buf[lv] += chunk

    def _stop(self, lv):
        p = self.proc[lv]
        if p is not None:
            try:
                p.stdin.write(b"quit\n")
                p.stdin.flush()
                p.wait(timeout=5)
            except Exception:
                p.kill()
                p.wait()
            self.logf[lv].close()
        self.proc[lv] = None

    def close(self):
        for lv in range(len(OP_LADDER)):
            self._stop(lv)

    def _one(self, lv, code):
        try:
            if self.proc[lv] is None:
                # one ngspice at a time: the server of another ladder step is stopped first
                self.close()
                self._start(lv)
            out = self._cmd(lv, self.sim.alters(code, self.prev[lv]) +
                            ["op", "let ic = vim#branch", "let icp = vic#branch", 'echo "ICTRL $&ic $&icp"',
                             "destroy all"])
        except (TimeoutError, EOFError):
            return None
        self.prev[lv] = code
        bad = any(("could not be simulated" in s or "DC solution failed" in s or "rror" in s)
                  for s in out)
        vals = [s.split()[1:] for s in out if s.startswith("ICTRL")]
        if bad or len(vals) != 1 or len(vals[0]) != 2:
            return None
        try:
            v = [float(x) for x in vals[0]]
        except ValueError:
            return None
        return v if all(math.isfinite(x) and x > 0 for x in v) else None

    def get(self, codes):
        """(ictrl, icomp) at each code; Unmeasured when a code has no operating point."""
        t0 = time.time()
        need = [c for c in dict.fromkeys(codes) if c not in self.memo]
        miss = []
        for c in need:
            self.sim.n_ops += 1
            # the ladder from this sample's first step, then the steps before it
            order = list(range(self.start, len(OP_LADDER))) + list(range(self.start))
            for lv in order:
                v = self._one(lv, c)
                if v is not None and self._stray(c, v):
                    # the band DAC's current does not depend on the count: a point whose icomp leaves
                    # the band's other points is a second solution of the .op (ss_hot: icomp 3 % low
                    # at one count), so the next ladder step is tried
                    self.sim.log("# %s: .op of rng %d band %d therm %d at ladder step %d gave icomp %.5g A against"
                                 " %.5g A at the band's other counts; next step" % ((self.tag,) + c + (lv, v[1], self._band_icomp(c))))
                    self.sim.op_stray += 1
                    v = None
                if v is None:
                    self.fails[lv] += 1
                    if lv == self.start and self.fails[lv] >= 2 and lv < len(OP_LADDER) - 2:
                        # a failed attempt costs seconds: this sample starts a step down (never at plain Newton)
                        self.start = lv + 1
                        self.sim.log("# %s: operating points from here on start at ladder step %d (%s)"
                                     % (self.tag, self.start, OP_LADDER[self.start]))
                    continue
                self.memo[c] = v
                self.sim.op_fallback[lv] += 1
                if lv != order[0]:
                    self.sim.log("# %s: .op of rng %d band %d therm %d converged only by ladder step %d (%s)"
                                 % ((self.tag,) + c + (lv, OP_LADDER[lv])))
                break
            else:
                miss.append(c)
        if miss:
            self._settle(miss)
        self.sim.t_ops += time.time() - t0
        return [self.memo[c] for c in codes]

    def _band_icomp(self, code):
        same = [v[1] for c, v in self.memo.items() if c[:2] == code[:2] and c != code]
        return sorted(same)[len(same) // 2] if same else None

    def _stray(self, code, v):
        ref = self._band_icomp(code)
        return ref is not None and abs(v[1] / ref - 1) > ICOMP_TOL

    def _settle(self, miss):
        ctl = []
        for j, c in enumerate(miss):
            ctl += self.sim.alters(c) + [
                "tran 20p 24n 0 50p uic", "meas tran ia find vim#branch at=23.9n",
                "meas tran ib find vim#branch at=18n", "meas tran ic find vic#branch at=23.9n",
                'echo "ICTRL %d $&ia $&ib $&ic"' % j, "destroy all"] + \
                ["alter %s = 0" % n for n, v in self.sim.levels(c).items() if v != 0]
        name = "%s_opuic%d" % (self.tag, self.sim.runs)
        self.sim.spice(name, self.sim.render("dacop.sp", self.seed, "settling transients", "rshunt=1e12", ctl))
        got = {}
        with open(os.path.join(self.sim.run, name + ".log")) as f:
            for line in f:
                p = line.split()
                if len(p) == 5 and p[0] == "ICTRL":
                    try:
                        got[int(p[1])] = [float(x) for x in p[2:]]
                    except ValueError:
                        pass
        for j, c in enumerate(miss):
            v = got.get(j)
            if v and all(math.isfinite(x) and x > 0 for x in v) and abs(v[0] / v[1] - 1) < SETTLE_TOL:
                self.memo[c] = [v[0], v[2]]
                self.sim.op_fallback[-1] += 1
                self.sim.log("# %s: .op of rng %d band %d therm %d failed; the settled transient from zero used"
                             % ((self.tag,) + c))
            else:
                raise Unmeasured("no operating point at rng %d band %d therm %d (every .op failed and the "
                                 "transient from zero did not settle)" % c)


def ring_runs(sim, seed, tag, items, from_zero=True):
    t0 = time.time()
    try:
        return _ring_runs(sim, seed, tag, items, from_zero)
    finally:
        sim.t_tran += time.time() - t0


def _ring_runs(sim, seed, tag, items, from_zero=True):
    """Transients of the whole chain released from a held start. items: dicts with code (rng, band,
    count), fest (expected f, sizes the run), skip and per (periods), or need (periods, restart runs);
    p (divider modulus), retain (retention stage holding). Returns per item (ictrl read before
    release, time and waveform columns) or an Unmeasured for the item; the ladder of TRAN_LADDER is
    taken in turn (without its start from zero when from_zero is false)."""
    res = [None] * len(items)
    todo = list(range(len(items)))
    floor0 = sim.tran_floor
    for lv, (opts, uic) in enumerate(TRAN_LADDER):
        if not todo:
            break
        if lv < sim.tran_floor or (uic and not from_zero):
            continue
        th = T_HOLD_UIC if uic else T_HOLD
        t0 = th + T_EDGE / 2
        ctl, stops, prev_c, prev_p, prev_r = [], {}, None, 0, False
        for j in todo:
            it = items[j]
            need = it["need"] if "need" in it else it["skip"] + it["per"]
            tstop = float("%.5g" % (t0 + (need + it.get("margin", MARGIN)) / it["fest"]))
            stops[j] = tstop
            ctl += sim.alters(it["code"], prev_c)
            prev_c = it["code"]
            p = it.get("p", 0)
            ctl += ["alter vp%d dc = %g" % (b, sim.vdd * (p >> b & 1)) for b in range(3)
                    if (p >> b & 1) != (prev_p >> b & 1)]
            prev_p = p
            if bool(it.get("retain")) != prev_r:
                prev_r = bool(it.get("retain"))
                ctl.append("alter vret dc = %g" % (sim.vdd if prev_r else 0.0))
            ctl += ["tran %g %.5g 0 %g%s" % (TSTEP, tstop, TMAX, " uic" if uic else ""),
                    "meas tran ix find vim#branch at=%g" % (th - 1e-12),
                    "meas tran iy find vim#branch at=%g" % (0.75 * th),
                    'echo "ICTRL %d $&ix $&iy"' % j,
                    "wrdata %s_w%d_%d.txt v(fb) v(div)" % (tag, lv, j), "destroy all"]
        name = "%s_t%d" % (tag, lv)
        sim.spice(name, sim.render("chaintran.sp", seed, "chain transients", opts, ctl, THOLD="%g" % th,
                                   TREL="%g" % (th + T_EDGE)))
        cur = {}
        with open(os.path.join(sim.run, name + ".log"), errors="replace") as f:
            for line in f:
                p = line.split()
                if len(p) == 4 and p[0] == "ICTRL":
                    try:
                        cur[int(p[1])] = (float(p[2]), float(p[3]))
                    except ValueError:
                        pass
        left = []
        for j in todo:
            path = os.path.join(sim.run, "%s_w%d_%d.txt" % (tag, lv, j))
            try:
                rows = read_table(path, 3)
                if rows[-1][0] < stops[j] * (1 - 1e-6):
                    raise Unmeasured("stopped at %.4g s before %.4g s" % (rows[-1][0], stops[j]))
                if j not in cur or not cur[j][0] > 0:
                    raise Unmeasured("no ictrl before release")
                if uic and abs(cur[j][0] / cur[j][1] - 1) > SETTLE_TOL:
                    raise Unmeasured("ictrl not settled under the hold (%.3g)" % (cur[j][0] / cur[j][1] - 1))
                res[j] = dict(ictrl=cur[j][0], t=[r[0] for r in rows], fb=[r[1] for r in rows],
                              div=[r[2] for r in rows], t0=t0, level=lv)
                sim.tran_level[lv] += 1
                if lv > floor0:
                    sim.log("# %s run %d: ladder step %d (%s%s)" % (tag, j, lv, opts, ", from zero" if uic else ""))
                if not uic and lv > sim.tran_floor:
                    sim.tran_floor = lv
                    sim.log("# the transients from here on start at ladder step %d (%s): a held start at the "
                            "step before failed at this corner" % (lv, opts))
            except Unmeasured as e:
                res[j] = Unmeasured("%s run %d, ladder step %d: %s" % (tag, j, lv, e))
                left.append(j)
        todo = left
    return res


def freq_runs(sim, seed, tag, items, from_zero=True):
    """f (mean of `per` periods after `skip`) for each item, with ictrl read before release; a run
    too short for its periods is redone once, sized by its own periods. Unmeasured for an item
    that no ladder step simulates."""
    out = [None] * len(items)
    res = ring_runs(sim, seed, tag, items, from_zero)
    short = []
    for j, r in enumerate(res):
        if isinstance(r, Unmeasured):
            out[j] = r
            continue
        e = rises(r["t"], r["fb"], sim.vdd / 2, r["t0"])
        p = period_avg(e, items[j]["skip"], items[j]["per"])
        if p is None:
            fr = 0.97 * (len(e) - 2) / (e[-1] - e[1]) if len(e) >= 4 else items[j]["fest"] / 2.5
            short.append((j, fr))
        else:
            out[j] = (r["ictrl"], 1.0 / p, e) if items[j].get("keep") else (r["ictrl"], 1.0 / p)
    if short:
        sim.log("# %s: %d run(s) too short for their periods; rerun" % (tag, len(short)))
        again = ring_runs(sim, seed, tag + "r", [dict(items[j], fest=fr) for j, fr in short], from_zero)
        for (j, _), r in zip(short, again):
            if isinstance(r, Unmeasured):
                out[j] = r
                continue
            e = rises(r["t"], r["fb"], sim.vdd / 2, r["t0"])
            p = period_avg(e, items[j]["skip"], items[j]["per"])
            if not p:
                out[j] = Unmeasured("%s run %d: too few periods after a rerun" % (tag, j))
            else:
                out[j] = (r["ictrl"], 1.0 / p, e) if items[j].get("keep") else (r["ictrl"], 1.0 / p)
    return out


def restart_runs(sim, tag, runs, from_zero=True):
    """Ring and divider released together under retention (as in a search step), nominal netlist.
    runs: (n, code, fest). The divider's first rise after release is its restart edge (edge 0);
    delta = t(1st counted edge) - N T_vco, with T_vco from the same run. Per run: (delta, T_vco,
    restart-edge latency, ictrl) or Unmeasured."""
    items = [dict(p=n - 8, code=c, fest=fe, need=n + 2, margin=MARGIN_FIT, retain=True) for n, c, fe in runs]
    out = []
    for (n, _, _), r in zip(runs, ring_runs(sim, None, tag, items, from_zero=from_zero)):
        if isinstance(r, Unmeasured):
            out.append(r)
            continue
        t0 = r["t0"]
        rd, rf = rises(r["t"], r["div"], sim.vdd / 2, t0), rises(r["t"], r["fb"], sim.vdd / 2, t0)
        if len(rd) < 2:
            out.append(Unmeasured("%s: %d div edges after release, 2 needed (N = %d)" % (tag, len(rd), n)))
            continue
        steady = [x for x in rf if x <= rd[1]][SETTLE:]
        if len(steady) < 3:
            out.append(Unmeasured("%s: too few ring periods to measure T_vco (N = %d)" % (tag, n)))
            continue
        tv = (steady[-1] - steady[0]) / (len(steady) - 1)
        if rd[0] - t0 > 0.5 * n * tv:
            out.append(Unmeasured("%s: the divider's first edge comes %.0f ps after release, not at the restart"
                                  % (tag, (rd[0] - t0) * 1e12)))
            continue
        out.append((rd[1] - t0 - n * tv, tv, rd[0] - t0, r["ictrl"]))
    return out


# ---------------------------------------------------------------- the search on one sample
class Oracle:
    """`reached` of one search step: the window's w-th div edge after the restart edge comes before
    reference edge w, from the ring's f under retention at the step's code (DC operating point, f(ictrl)
    released times 1 + shift), its start latency delta(N) and the logic's own delays d_logic:
    reached <=> delta(N) + d_logic + w N / f_ret < w T_ref. A count with a fraction (the delta-sigma
    dithers it, exact in the mean over the window) takes the mean current of its two counts."""

    def __init__(self, ops, fret, delta, d_logic, ks=None, g=None):
        self.ops, self.fret, self.delta, self.d_logic = ops, fret, delta, d_logic
        # ks, g given: a word other than k_s(N) (the fine steps) takes ictrl at k_s(N) times 1 + g per
        # unit of the word's distance (g: relative ictrl step of one count), one operating point a band
        self.ks, self.g = ks, g
        self.calls = 0
        # range and band steps: (n, code, w, f against the f that meets the window exactly, less 1)
        self.steps = []

    def ictrl(self, code):
        r, b, k = code
        k0 = int(math.floor(k + 1e-9))
        ph = max(0.0, k - k0)
        if not (0 <= k0 <= 15 and ph < 1):
            raise Unmeasured("thermometer word %r outside 0..15" % (k,))
        if ph < 1e-9 or k0 == 15:
            return self.ops.get([(r, b, k0)])[0][0]
        lo, hi = self.ops.get([(r, b, k0), (r, b, k0 + 1)])
        return (1 - ph) * lo[0] + ph * hi[0]

    def margin(self, n, code, w):
        r, b, k = code
        if self.ks is not None and abs(k - self.ks[n]) > 1e-9:
            i = self.ops.get([(r, b, self.ks[n])])[0][0] * (1 + self.g * (k - self.ks[n]))
        else:
            i = self.ictrl(code)
        return w * T_REF - (self.delta[n] + self.d_logic + w * n / self.fret(n, i))

    def __call__(self, n, code, w):
        self.calls += 1
        m = self.margin(n, code, w)
        if self.ks is None or abs(code[2] - self.ks[n]) < 1e-9:
            a = w * T_REF - self.delta[n] - self.d_logic
            self.steps.append((n, code, w, m / (a - m)))
        return m > 0


class Rule:
    """The RTL's search (rtl/bandsearch.sv through searchrtl, Icarus built in workdir) and its
    constants. d_logic: the logic's own delays at the corner's process (the RTL's estimate from the
    kit's Liberty: the flow does not route them yet)."""

    def __init__(self, corner, workdir):
        import searchrtl
        self.rtl, self.wd = searchrtl, workdir
        os.makedirs(workdir, exist_ok=True)
        try:
            c = self.rtl.constants(workdir)
        except Exception as e:  # a harness that cannot build or run: the check cannot run
            raise Unmeasured("the RTL search harness failed: %s" % e)
        self.w, self.ks = c["W"], dict(c["k_s"])
        proc = corner[:2] if corner[:2] in ("ss", "ff") else "tt"
        self.d_logic = c["logic_delay_ps"][proc] * 1e-12
        self.source = "RTL rtl/bandsearch.sv through benches/lib/searchrtl.py (Icarus)"

    def fstar(self, n, delta):
        return self.w * n / (self.w * T_REF - delta - self.d_logic)

    def search(self, n, oracle):
        """One search at N; the decisions are the oracle's."""
        t0, ops0 = time.time(), oracle.ops.sim.t_ops
        try:
            return self._search(n, oracle)
        finally:
            oracle.ops.sim.t_search += time.time() - t0 - (oracle.ops.sim.t_ops - ops0)

    def _search(self, n, oracle):
        try:
            r = self.rtl.run_search(n, lambda rg, b, k, w: oracle(n, (rg, b, k), w), workdir=self.wd)
        except Unmeasured:
            raise
        except Exception as e:
            raise Unmeasured("the RTL search harness failed at N = %d: %s" % (n, e))
        return dict(rng=r["rng"], band=r["band"], therm=r["word"], preset=r["preset"], err=r["error"],
                    trace=[((rg, b, k), d) for _, rg, b, k, _, d in r["steps"]], source=self.source)


# ---------------------------------------------------------------- f on the whole chain
def chain_points(sim, ops, seed, tag, items, runner=None):
    """f of the whole chain at each item's code, as points (ictrl of the code's operating point, f)
    of a curve, so that the search and the landings read f at exactly the currents the operating
    points give. The ictrl each transient reads before its release is compared with it
    (sim.op_dev keeps the largest relative gap). Returns (points, runs) or raises Unmeasured."""
    runs = (runner or freq_runs)(sim, seed, tag, items)
    _need(runs)
    pts = []
    for it, r in zip(items, runs):
        i = ops.get([it["code"]])[0][0]
        sim.op_dev = max(sim.op_dev, abs(r[0] / i - 1))
        pts.append((i, r[1]))
    return pts, runs


def first_curve(sim, ops, seed, tag, runner=None):
    """The lowest, middle and highest codes on the whole chain: (points, f at LO, f at FIXED, f at HI)."""
    (i_lo, _), (i_hi, _) = ops.get([LO, HI])
    # run lengths for f about 10 % under the slow corners' (f rises about as ictrl^0.8)
    items = [dict(code=LO, fest=1.4e9, skip=SETTLE_END, per=PER_END),
             dict(code=FIXED, fest=2.8e9, skip=SETTLE, per=PER),
             dict(code=HI, fest=1.4e9 * (i_hi / i_lo) ** 0.8, skip=SETTLE_END, per=PER_END)]
    pts, _ = chain_points(sim, ops, seed, tag, items, runner)
    return pts, pts[0][1], pts[1][1], pts[2][1]


def near_codes(rule, ops, curve, ns, g):
    """Codes near each N's threshold: the search on a first curve with the guessed latency and no
    retention shift, so that the runs at them bracket the decisions of the real search."""
    oracle = Oracle(ops, lambda n, i: curve.f(curve.clamp(i)), {n: DELTA_GUESS for n in ns}, rule.d_logic, rule.ks, g)
    out = {}
    for n in ns:
        s = rule.search(n, oracle)
        out[n] = (s["rng"], s["band"], rule.ks[n])
    return out


# ---------------------------------------------------------------- entry for the loop bench
def loop_codes(n, root, header, netlist, run, corner, vdd, log=print):
    """The codes the band search gives at N on the nominal netlist at this corner (for the loop bench),
    from f of the whole chain (bias, band DAC, tdac, rcdac at 128, ring, divider, loads) at the codes.
    Returns a dict: rng, band, therm (the fine steps' word), preset (the RTL's integral preset, 4.8),
    err (search error: no band reaches N), landing (thermometer count with its fraction at which
    rng/band give N x 300 MHz, None when no count does), delta_ps, shift_pct, w, d_logic_ps, k_s,
    source, run_s. Raises Unmeasured with the reason when a simulation fails."""
    t_start = time.time()
    sim = Sim(root, header, netlist, run, corner, vdd, log)
    ops = OpServer(sim, None, "lc")
    try:
        rule = Rule(corner, os.path.join(run, "searchrtl"))
        (i_fx, _), (i_f0, _) = ops.get([FIXED, FIXED[:2] + (0,)])
        g = (i_fx / i_f0 - 1) / FIXED[2]
        runner = lambda *a, **k: _held_or_half(freq_runs, log, *a)
        pts = first_curve(sim, ops, None, "lc_c", runner)[0]
        code = near_codes(rule, ops, Curve(pts), [n], g)[n]
        fstar = rule.fstar(n, DELTA_GUESS)
        more, _ = chain_points(sim, ops, None, "lc_l", [dict(code=code, fest=fstar, skip=SETTLE, per=PER,
                                                              margin=MARGIN_FIT)], runner)
        curve = Curve(pts + more)
        d = _need(_held_or_half(restart_runs, log, sim, "lc_d", [(n, code, fstar)]))[0]
        delta = {n: d[0]}
        shift = (1.0 / d[1]) / more[0][1] - 1.0
        oracle = Oracle(ops, lambda _n, i: curve.f(i) * (1 + shift), delta, rule.d_logic)
        s = rule.search(n, oracle)
        th = {k: ops.get([(s["rng"], s["band"], k)])[0][0] for k in (0, 15)}
        fk = {k: curve.f(i) for k, i in th.items()}
        land = landing(fk, n * F_REF)
        if land is not None:
            lo = int(min(14, math.floor(land)))
            fk.update({k: curve.f(ops.get([(s["rng"], s["band"], k)])[0][0]) for k in (lo, lo + 1)})
            land = landing(fk, n * F_REF)
        return dict(rng=s["rng"], band=s["band"], therm=s["therm"], preset=s.get("preset"), err=bool(s.get("err")),
                    landing=land, delta_ps=d[0] * 1e12, shift_pct=100 * shift, w=rule.w,
                    d_logic_ps=rule.d_logic * 1e12, k_s=rule.ks[n], source=s["source"], run_s=time.time() - t_start)
    finally:
        ops.close()


def _held_or_half(fn, log, sim, *args):
    """fn's runs at the loop's step from held starts only; a run that none of them simulates is run at
    half the step, its whole ladder (from zero last). At ff_cold the held starts at 4 ps stop after the
    release ("Timestep too small", xosc.xring.xb.pd1) and the start from zero had not settled ictrl
    within its 16 ns hold (doc/failures/loop-search-ff-cold-hold.md)."""
    out = fn(sim, *args, from_zero=False)
    redo = [j for j, p in enumerate(out) if isinstance(p, Unmeasured)]
    if redo:
        for j in redo:
            log("# %s; rerun at half the step" % out[j])
        tag, items = args[-2], args[-1]
        again = _half_step(fn, sim, *(args[:-2] + (tag + "h", [items[j] for j in redo])))
        for j, r in zip(redo, again):
            out[j] = r
    return out


def _half_step(fn, *args):
    global TMAX
    keep = TMAX
    TMAX = keep / 2
    try:
        return fn(*args)
    finally:
        TMAX = keep


def _need(vals):
    for v in vals:
        if isinstance(v, Unmeasured):
            raise v
    return vals
