#!/usr/bin/env python3
"""loop: saatick's whole-loop bench (rows lock_typical, lock, tie, tie_stretch, spur, power;
design review R4, R5, R6, R10, R11, R12).

Run by `signoff` once per corner and N (SIGNOFF_NMUL) from the project's root (command bench).
It reads SIGNOFF_HEADER (models, temperature, .param vdd rscale cscale cwire cwire_osc),
SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (its only working folder), SIGNOFF_VDD,
SIGNOFF_CORNER and SIGNOFF_NMUL, and includes the parents cells/ring.sp, cells/osc.sp,
cells/divider.sp and cells/saatick.sp from the repository. It shares no results with other benches and keeps no cache:
it finds its own preset codes, builds the logic for d_cosim in its run folder, and simulates.

What is simulated (ngspice, one thread, one process at a time, at the corner, no mismatch):
  P1 Transients of the oscillator (cells/osc.sp: ring, retention path, outbuf) with its loads (the
     PHY's first buffer, the transistor divider) driven by an ideal current into its ictrl port: the
     current I_t that gives N x 300 MHz (secant search in log f against log I, to 0.02 %).
  P2 Operating points of bias + banddac + tdac into the ring's bias head (ringbias): ictrl against
     the band code (every 16th, then each code of the bracket) for each range at thermometer count
     8; the range whose bracket lies nearest mid-scale, and its band whose count-8 current lies
     nearest I_t from below.
  P3 Operating points at thermometer counts 0..15 at that range and band: the count (with its
     fraction) at which ictrl = I_t, moved by a band where it falls outside 4..11.
  P4 The whole IP with constant codes at the two counts around that fraction, the ring and the
     divider released after 6 ns (the DACs settle from power-up meanwhile): the oscillator's
     frequency at each count, so the preset integral word (4.8) is the count (with its fraction,
     linear between the two) that gives N x 300 MHz on the whole chain; and the time from the
     release of ring_rst and div_rst to div's first rising edge, and the ref_clk edges. (P1 and P3
     alone missed the loop's own landing by about one unit, 0.1 %, at tt.) Max step 4 ps, as P6.
  P6 The whole transistor IP (refbuf, StrongARM, retiming flop, bias, DACs, ring, retention stage,
     outbuf, divider; the PHY's first buffer and 2 fF as the load) with the logic (rtl/, Verilator
     through d_cosim): preset codes through the logic's preset path, the ring and the divider
     released after 6 ns so that div's first edge lands 100 ps after ref_clk's (div late), the
     acquisition gear from that edge (cycle 0), 64 reference cycles, max step 4 ps.
What is measured from P6 (python, benches/lib/loopmeas.py, as specification.md defines them):
  lock_cycle  first cycle from which lock = 1 in the tracking gear and the ref_clk-to-div phase
              error stays within +-10 ps of its mean over the last 10 cycles;
  tie_pp_ps   clk_out's rising edges over cycles 54..63 against a fitted ideal clock, peak to peak;
  spur_dbc    larger sideband at +-300 MHz against the carrier, Hann-windowed FFT of clk_out over
              cycles 32..63;
  power_mw    mean supply power of the IP's transistor blocks over the tracking cycles (the PHY's
              buffer and the reference driver are supplied apart);
  duty_pct, min_pulse_ps   clk_out's duty and narrowest pulse over cycles 32..63 (R11);
  run_time_s  this bench's wall time (R10).
It writes lock.json (per-cycle phase error, codes, flags) for benches/plot_lock.py. It exits non-zero
with the reason when a simulation fails or its output is missing. A run that simulated but did not
lock prints lock_cycle = 64 (the run's length: no cycle of it qualifies) and says which other
figures it could not measure; those are not printed.
"""
import json
import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402
import loopmeas  # noqa: E402

T_START = time.time()
F_REF = 300e6
T_REF = 1.0 / F_REF
CYCLES = 64                 # reference cycles of the run (R6)
PHASE0 = 100e-12            # initial phase error, div late
TOL = 10e-12                # lock: phase error within +-10 ps of its final mean
TMAX = 2e-12                # trap, max step 2 ps in the short runs (>= 100 steps a period at 4.5 GHz)
TMAX_LOOP = 4e-12           # max step 4 ps in the 64-cycle run (55 steps a period at 4.5 GHz, above
                            # architecture.md's 50 for frequency; the bench's 12-minute cap, R10),
                            # and in P4, whose preset must match it: at tt the ring runs 0.06 %
                            # slower at 4 ps than at 2 ps (0.5 unit), a step effect, not the circuit
REF_EDGE = 50e-12           # reference driver: 0 to vdd trapezoid, 50 ps edges
REF_DELAY = 0.5e-9          # first reference rising edge at the pin
T_HOLD = 6e-9               # the ring and divider stay held while the DACs settle from power-up


B = benchenv.Bench("loop")
fail, env = B.fail, B.env
ROOT, HEADER, NETLIST, RUN, CORNER, VDD = B.root, B.header, B.netlist, B.run, B.corner, B.vdd
try:
    NMUL = float(env("SIGNOFF_NMUL"))
except ValueError:
    fail("SIGNOFF_NMUL=%r is not a number" % os.environ.get("SIGNOFF_NMUL"))
if NMUL != int(NMUL) or not 8 <= NMUL <= 15:
    fail("N = %s is outside 8..15" % os.environ.get("SIGNOFF_NMUL"))
NMUL = int(NMUL)
PCODE = NMUL - 8
F_T = NMUL * F_REF
KIT = os.path.join(RUN, "kit.sp")
PARENTS = [os.path.join(ROOT, "cells", c + ".sp") for c in ("ring", "osc", "divider", "saatick")]
for f in [HEADER, NETLIST] + PARENTS:
    if not os.path.isfile(f):
        fail("missing file %s" % f)


def bits(v, n):
    return [(v >> (n - 1 - i)) & 1 for i in range(n)]  # MSB first


# ---------------------------------------------------------------- ngspice
def setup():
    os.makedirs(RUN, exist_ok=True)
    with open(os.path.join(RUN, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\n"
                "osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % os.environ.get("PDK_ROOT", "/opt/pdk"))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches/lib/kitcells.py"), KIT,
                        "DFFLQNx1_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], capture_output=True, text=True)
    if r.returncode != 0:
        fail("kit cells: %s" % r.stderr.strip())
    r = subprocess.run(["bash", os.path.join(ROOT, "benches/lib/cosim.sh"), RUN],
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail("logic build for d_cosim: %s" % (r.stderr.strip() or r.stdout.strip()))
    print(r.stdout.strip())


def deck(title, body, control):
    return "\n".join([
        "* loop: %s (corner %s, N = %d)" % (title, CORNER, NMUL),
        ".include %s" % HEADER,
        ".param vtmis=0",
        ".option method=trap",
        ".include %s" % NETLIST,
        ".include %s" % KIT] + [".include %s" % p for p in PARENTS] + [
        body,
        ".control", "set noaskquit", "set wr_singlescale", control, "quit", ".endc", ".end", ""])


def run_spice(name, text):
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(RUN, name + ".log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN, stdout=log,
                           stderr=subprocess.STDOUT)
    if r.returncode != 0:
        fail("ngspice exited %d on %s.sp (see %s.log)" % (r.returncode, name, name))
    with open(os.path.join(RUN, name + ".log")) as f:
        log = f.read()
    for bad in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if bad in log:
            fail("%s.log says '%s'" % (name, bad))
    return log


def load(name, ncols, tstop=None):
    path = os.path.join(RUN, name + ".txt")
    if not os.path.isfile(path):
        fail("simulation wrote no %s.txt" % name)
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        fail("%s.txt is not readable: %s" % (name, e))
    if a.shape[1] != ncols:
        fail("%s.txt has %d columns, expected %d" % (name, a.shape[1], ncols))
    if tstop is not None and a[-1, 0] < tstop - 1e-12:
        fail("%s stopped at %.4g s before its stop time %.4g s" % (name, a[-1, 0], tstop))
    return a


# ---------------------------------------------------------------- fixtures
def code_sources(rng, band, therm, prop_s=0, prop_l=0):
    """Constant codes as voltage sources on the top's code nets (P2..P4)."""
    s = []
    for i, b in enumerate(bits(rng, 2)):
        s.append("Vrng%d rng%d 0 %s" % (1 - i, 1 - i, "{vdd}" if b else 0))
    for i, b in enumerate(bits(band, 8)):
        s.append("Vband%d band%d 0 %s" % (7 - i, 7 - i, "{vdd}" if b else 0))
    for j in range(15):
        s.append("Vtherm%d therm%d 0 %s" % (j, j, "{vdd}" if j < therm else 0))
    s.append("Vprs prop_s 0 %s" % ("{vdd}" if prop_s else 0))
    s.append("Vprl prop_l 0 %s" % ("{vdd}" if prop_l else 0))
    for i, b in enumerate(bits(PCODE, 3)):
        s.append("Vp%d p%d 0 %s" % (2 - i, 2 - i, "{vdd}" if b else 0))
    return "\n".join(s) + "\n"


TOP_PORTS = ("ref_in clk_out rng1 rng0 " + " ".join("band%d" % b for b in range(7, -1, -1)) + " " +
             " ".join("therm%d" % b for b in range(14, -1, -1)) +
             " prop_s prop_l ring_rst clk_dis clk_retain div_rst p2 p1 p0 ref_clk bb div fb")

LOAD = """* the PHY's first buffer and 2 fF at clk_out, supplied apart from the IP
Vphy vphy 0 pwl(0 0 0.2n {vdd})
Xphy 0 vphy clk_out phy_y BUFx12f_ASAP7_75t_R
Cphy clk_out 0 {2f*cscale}
"""

REF = """* reference: 0 to vdd trapezoid, 50 ps edges, through 50 ohm with 10 fF at the pin
Vrefsrc refsrc 0 pulse(0 {vdd} %g %g %g %g %g)
Rref refsrc ref_in {50*rscale}
Cref ref_in 0 {10f*cscale}
""" % (REF_DELAY, REF_EDGE, REF_EDGE, T_REF / 2 - REF_EDGE, T_REF)


def ring_only(current):
    """P1: the ring and its loads, driven by an ideal current sunk from ictrl."""
    return """Vip vdd 0 pwl(0 0 0.2n {vdd})
Vrst rst 0 pwl(0 {vdd} 20p {vdd} 25p 0)
Vdis clk_dis 0 0
Vret clk_retain 0 0
""" + "\n".join(
        "Vp%d p%d 0 %s" % (2 - i, 2 - i, "{vdd}" if b else 0) for i, b in enumerate(bits(PCODE, 3))) + """
Iict ictrl 0 %g
Xosc vdd 0 ictrl rst clk_dis clk_retain fb clk_out osc
Xdiv vdd 0 fb p2 p1 p0 rst div divb divider
""" % current + LOAD


def chain_dc(rng, band, therm):
    """P2/P3: bias + DACs into the ring's bias head (the ring's stages draw no DC current from
    its bias lines), ictrl through a meter."""
    return "Vip vdd 0 {vdd}\n" + code_sources(rng, band, therm) + """
Xbias vdd 0 rng1 rng0 iref bias
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp banddac
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
Vim ictrl ictrl_d 0
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
"""


def top_const(rng, band, therm, t_rel, tstop):
    """P4: the whole IP with constant codes; ring and divider released at t_rel."""
    return ("Vip vip 0 pwl(0 0 0.2n {vdd})\n" + code_sources(rng, band, therm) + """
Vrst ring_rst 0 pwl(0 {vdd} %g {vdd} %g 0)
Vdrst div_rst 0 pwl(0 {vdd} %g {vdd} %g 0)
Vdis clk_dis 0 0
Vret clk_retain 0 0
Xip vip 0 %s saatick
""" % (t_rel, t_rel + 5e-12, t_rel, t_rel + 5e-12, TOP_PORTS) + REF + LOAD)


# ---------------------------------------------------------------- P1: ring frequency against ictrl
def ring_freq(current, tag):
    tstop = 4.0e-9
    run_spice(tag, deck("ring at %.3g A" % current, ring_only(current),
                        "tran 1p %g 0 %g uic\nwrdata %s.txt v(fb)" % (tstop, TMAX, tag)))
    a = load(tag, 2, tstop)
    e = loopmeas.crossings(a[:, 0], a[:, 1], VDD / 2)
    e = e[e > 1.2e-9]
    if len(e) < 5:
        fail("%s: the ring gave %d rising edges after 1.2 ns at %.3g A" % (tag, len(e), current))
    return (len(e) - 1) / (e[-1] - e[0])


def find_current():
    pts = []
    i0, i1 = 20e-6, 45e-6
    f0, f1 = ring_freq(i0, "p1_0"), ring_freq(i1, "p1_1")
    pts += [(i0, f0), (i1, f1)]
    for k in range(2, 9):
        (ia, fa), (ib, fb) = sorted(pts, key=lambda p: abs(math.log(p[1] / F_T)))[:2]
        if ia == ib or fa == fb:
            break
        slope = math.log(fb / fa) / math.log(ib / ia)
        if slope <= 0:
            fail("ring frequency does not rise with ictrl (%.3g A %.4g Hz, %.3g A %.4g Hz)" % (ia, fa, ib, fb))
        inew = ia * math.exp(math.log(F_T / fa) / slope)
        inew = min(max(inew, 2e-6), 300e-6)
        fnew = ring_freq(inew, "p1_%d" % k)
        pts.append((inew, fnew))
        if abs(fnew / F_T - 1) < 2e-4:
            return inew, pts
    best = min(pts, key=lambda p: abs(math.log(p[1] / F_T)))
    if abs(best[1] / F_T - 1) > 1e-3:
        fail("no ictrl gives %.4g GHz on the ring (best %.4g GHz at %.3g A)" % (F_T / 1e9, best[1] / 1e9, best[0]))
    return best[0], pts


# ---------------------------------------------------------------- P2, P3: DAC currents
def op_codes(tag, codes):
    """Operating points of bias + DACs into ringbias at each (rng, band, count): ictrl for each."""
    ctl = []
    for n, (rng, band, therm) in enumerate(codes):
        for i, b in enumerate(bits(rng, 2)):
            ctl.append("alter Vrng%d = %g" % (1 - i, VDD * b))
        for i, b in enumerate(bits(band, 8)):
            ctl.append("alter Vband%d = %g" % (7 - i, VDD * b))
        for j in range(15):
            ctl.append("alter Vtherm%d = %g" % (j, VDD if j < therm else 0))
        ctl.append("op")
        ctl.append("echo opcode %d $&i(Vim)" % n)
    log = run_spice(tag, deck("operating points of the DACs", chain_dc(0, 0, 0), "\n".join(ctl)))
    vals = {}
    for line in log.splitlines():
        p = line.split()
        if len(p) == 3 and p[0] == "opcode":
            vals[int(p[1])] = float(p[2])
    if len(vals) != len(codes):
        fail("%s: %d of %d operating points converged" % (tag, len(vals), len(codes)))
    cur = np.array([vals[n] for n in range(len(codes))])
    if cur.min() <= 0:
        fail("%s: ictrl not positive" % tag)
    return cur


def choose_codes(i_t):
    coarse = list(range(0, 256, 16)) + [255]
    cur = op_codes("p2_coarse", [(r, b, 8) for r in range(4) for b in coarse]).reshape(4, len(coarse))
    best = None
    for rng in range(4):
        below = np.nonzero(cur[rng] <= i_t)[0]
        if len(below) == 0 or below[-1] == len(coarse) - 1:
            continue
        b = coarse[int(below[-1])]
        if best is None or abs(b + 8 - 128) < abs(best[1] + 8 - 128):
            best = (rng, b)
    if best is None:
        fail("no range and band bracket ictrl = %.3g A at count 8" % i_t)
    rng, b0 = best
    fine = list(range(b0, min(b0 + 17, 256)))
    cf = op_codes("p2_fine", [(rng, b, 8) for b in fine])
    band = fine[int(np.nonzero(cf <= i_t)[0][-1])]
    for it in range(4):
        cur = op_codes("p3_%d" % it, [(rng, band, k) for k in range(16)])
        if not np.all(np.diff(cur) > 0):
            fail("p3: ictrl is not monotonic in the thermometer count at rng %d band %d" % (rng, band))
        k = float(np.interp(i_t, cur, np.arange(16), left=-1, right=16))
        if k < 4 and band > 0:
            band -= 1
        elif k > 11 and band < 255:
            band += 1
        else:
            break
    return rng, band, k, cur


# ---------------------------------------------------------------- P4
def chain_run(rng, band, therm, tag):
    """P4: the whole IP with constant codes, released after T_HOLD: the oscillator's frequency
    (fb's rising edges from 1 ns after the release), the time from the release to div's first
    rising edge, and the ref_clk edges."""
    t_rel, tstop = T_HOLD, T_HOLD + 1.0e-9 + 14 / F_T + 0.3e-9
    tstop = max(tstop, 3 * T_REF)
    run_spice(tag, deck("the chain at count %d" % therm, top_const(rng, band, therm, t_rel, tstop),
                        "tran 1p %g 0 %g uic\nwrdata %s.txt v(fb) v(div) v(ref_clk)" % (tstop, TMAX_LOOP, tag)))
    a = load(tag, 4, tstop)  # wr_singlescale: time, v(fb), v(div), v(ref_clk)
    e = loopmeas.crossings(a[:, 0], a[:, 1], VDD / 2)
    e = e[e > t_rel + 1.0e-9]
    d = loopmeas.crossings(a[:, 0], a[:, 2], VDD / 2)
    d = d[d > t_rel]
    r = loopmeas.crossings(a[:, 0], a[:, 3], VDD / 2)
    if len(e) < 8 or len(d) < 1 or len(r) < 2:
        fail("%s: too few fb, div or ref_clk edges (%d, %d, %d)" % (tag, len(e), len(d), len(r)))
    return (len(e) - 1) / (e[-1] - e[0]), d[0] - t_rel, r


# ---------------------------------------------------------------- P6: the loop
def loop_deck(rng, band, int_word, t_rel, t_go, tstop):
    model = os.path.join(RUN, "saatick_cosim.so")
    din_const = bits(rng, 2) + bits(band, 8) + bits(PCODE, 3) + bits(int_word, 12)
    cnames = ["c_%d" % i for i in range(len(din_const))]
    s = ["Vip vip 0 pwl(0 0 0.2n {vdd})", "Vhi hi 0 {vdd}", "Vlo lo 0 0"]
    s.append("Vrst ring_rst 0 pwl(0 {vdd} %g {vdd} %g 0)" % (t_rel, t_rel + 5e-12))
    s.append("Vdrst div_rst 0 pwl(0 {vdd} %g {vdd} %g 0)" % (t_rel, t_rel + 5e-12))
    s.append("Vdis clk_dis 0 0")
    # retention released 1 ns after the ring starts (the search's end, R6)
    s.append("Vret clk_retain 0 pwl(0 {vdd} %g {vdd} %g 0)" % (t_rel + 1e-9, t_rel + 1e-9 + 10e-12))
    s.append("Vrstn rstn 0 pwl(0 0 0.2n 0 0.21n {vdd})")
    s.append("Ven en 0 pwl(0 0 %g 0 %g {vdd})" % (t_go, t_go + 10e-12))
    s.append("Xip vip 0 %s saatick" % TOP_PORTS)
    s.append(REF + LOAD)
    s.append("* the logic: saatick_cosim through d_cosim (Verilator)")
    s.append("abr_in [ref_clk rstn bb en] [d_ref d_rstn d_bb d_en] adcb")
    s.append("abr_c [%s] [%s] adcb" % (" ".join("hi" if b else "lo" for b in din_const), " ".join(cnames)))
    s.append(".model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p")
    s.append("actrl [d_ref d_rstn d_bb d_en d_hi %s]" % " ".join(cnames))
    # outputs, MSB first: dout_a = therm14..0 prop_s prop_l rng1 rng0 p2 p1 p0,
    # dout_b = band7..0 lock gear integ11..0 (rtl/saatick_cosim.sv)
    dcodes = (["d_therm%d" % j for j in range(14, -1, -1)] + ["d_prop_s", "d_prop_l", "d_rng1", "d_rng0",
              "d_p2", "d_p1", "d_p0"] + ["d_band%d" % b for b in range(7, -1, -1)])
    onames = ["d_int%d" % b for b in range(11, -1, -1)]
    s.append("+ [%s d_lock d_gear %s] ctrl" % (" ".join(dcodes), " ".join(onames)))
    s.append(".model ctrl d_cosim simulation=\"%s\" delay=1p" % model)
    s.append("abr_hi [hi] [d_hi] adcb")
    anames = [n[2:] for n in dcodes]
    s.append("abr_out [%s] [%s] dacb" % (" ".join(dcodes), " ".join(anames)))
    s.append("abr_obs [d_lock d_gear %s] [a_lock a_gear %s] dacb" % (" ".join(onames), " ".join("a_int%d" % b for b in range(11, -1, -1))))
    s.append(".model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0.1f t_rise=10p t_fall=10p")
    s.append("Bcnt a_cnt 0 V = (%s)/{vdd}" % "+".join("V(therm%d)" % j for j in range(15)))
    s.append("Bint a_int 0 V = (%s)/{vdd}/256" % "+".join("%d*V(a_int%d)" % (2 ** b, b) for b in range(12)))
    return "\n".join(s) + "\n"


def main():
    setup()
    print("loop_nmul = %d" % NMUL)
    print("loop_target_ghz = %.4f" % (F_T / 1e9))
    i_t, pts = find_current()
    print("preset_ictrl_ua = %.3f" % (i_t * 1e6))
    rng, band, k_dc, cur = choose_codes(i_t)
    k = k_dc
    kf = int(min(max(math.floor(k), 0), 14))
    for it in range(3):
        fa, lat, ref_edges = chain_run(rng, band, kf, "p4_%d_a" % it)
        fb_, _, _ = chain_run(rng, band, kf + 1, "p4_%d_b" % it)
        if fb_ <= fa:
            fail("p4: the oscillator does not speed up from count %d to %d (%.6g, %.6g Hz)" % (kf, kf + 1, fa, fb_))
        k = kf + (F_T - fa) / (fb_ - fa)
        if kf - 0.5 <= k <= kf + 1.5 or not 0 <= math.floor(k) <= 14:
            break
        kf = int(math.floor(k))
    if not 0.5 <= k <= 14.5:
        fail("preset: the landing count %.3f at rng %d band %d lies outside 0.5..14.5" % (k, rng, band))
    int_word = int(round(k * 256))
    print("preset_rng = %d" % rng)
    print("preset_band = %d" % band)
    print("preset_count_dc = %.3f" % k_dc)
    print("preset_count = %.3f" % k)
    print("unit_pct_of_f = %.4f" % (100 * (fb_ / fa - 1)))
    print("release_to_div_ps = %.1f" % (lat * 1e12))
    # cycle 0: the first ref_clk edge at least 3 ns after the start that the release can precede
    j = int(np.nonzero(ref_edges - PHASE0 - lat > T_HOLD)[0][0])
    t0 = ref_edges[j]
    t_rel = t0 + PHASE0 - lat
    t_go = t0 - T_REF / 4
    tstop = t0 + CYCLES * T_REF + 0.2e-9
    body = loop_deck(rng, band, int_word, t_rel, t_go, tstop)
    cols = "v(ref_clk) v(div) v(clk_out) v(a_lock) v(a_gear) v(a_cnt) v(a_int) v(prop_s) v(prop_l) i(Vip)"
    run_spice("p6", deck("the loop", body, "tran 1p %g 0 %g uic\nwrdata p6.txt %s" % (tstop, TMAX_LOOP, cols)))
    a = load("p6", 11, tstop)  # wr_singlescale: time and the 10 vectors
    analyse(a, t0, {"rng": rng, "band": band, "count": k})
    print("run_time_s = %.0f" % (time.time() - T_START))


def analyse(a, t0, preset):
    """P6's figures from its waveforms. A run that simulated but did not lock still gives its
    figures: a cycle without a single div edge near its ref_clk edge has no phase error (not
    locked), and a figure whose window holds too few edges is said not measured."""
    t = a[:, 0]
    ref_clk, div, clk, lk, gr, cnt, integ, ps, pl, iip = (a[:, c + 1] for c in range(10))
    r = loopmeas.crossings(t, ref_clk, VDD / 2)
    r = r[r > t0 - T_REF / 2][:CYCLES + 1]
    if len(r) < CYCLES + 1:
        fail("p6: %d ref_clk edges from cycle 0, %d needed" % (len(r), CYCLES + 1))
    d = loopmeas.crossings(t, div, VDD / 2)
    pe, lock, trk, cnt_c, int_c, lost = [], [], [], [], [], 0
    for c in range(CYCLES):
        near = d[np.abs(d - r[c]) < T_REF / 2]
        if len(near) == 1:
            pe.append(near[0] - r[c])
        else:
            pe.append(float("nan"))
            lost += 1
        tm = r[c] + T_REF / 2
        lock.append(float(np.interp(tm, t, lk)) > VDD / 2)
        trk.append(float(np.interp(tm, t, gr)) > VDD / 2)
        cnt_c.append(float(np.interp(tm, t, cnt)))
        int_c.append(float(np.interp(tm, t, integ)))
    pe = np.array(pe)
    if lost:
        print("# %d of %d cycles had no single div edge within half a reference period" % (lost, CYCLES))
    lc, pe_mean = loopmeas.lock_cycle(pe, lock, trk, TOL, 10)
    shift = next((c for c in range(CYCLES) if trk[c]), None)
    first_lock = next((c for c in range(CYCLES) if lock[c]), None)
    print("shift_cycle = %s" % (shift if shift is not None else "none"))
    print("lock_flag_cycle = %s" % (first_lock if first_lock is not None else "none"))
    for name, v in (("phase_error_cycle0_ps", pe[0]), ("phase_error_final_mean_ps", pe_mean),
                    ("phase_error_last10_pp_ps", pe[-10:].max() - pe[-10:].min())):
        if np.isfinite(v):  # informative lines; a cycle without its div edge leaves them out
            print("%s = %.2f" % (name, v * 1e12))
    figures = {}
    if lc is not None:
        figures["lock_cycle"] = lc
    else:
        # no cycle of the run qualifies: the earliest cycle a lock could count from is past its
        # end, so the figure is the run's length, which the row (<= 30) reads as unmet
        print("# lock: not reached within the %d cycles of the run (lock flag, tracking gear and "
              "+-10 ps do not all hold at its end); lock_cycle is printed as %d" % (CYCLES, CYCLES))
        figures["lock_cycle"] = CYCLES
    e = loopmeas.crossings(t, clk, VDD / 2)
    e_tie = e[(e >= r[54]) & (e < r[64])]
    if len(e_tie) >= 10 * NMUL - 2:
        tie, per = loopmeas.tie_pp(e_tie)
        figures["tie_pp_ps"] = tie * 1e12
        print("f_out_ghz = %.5f" % (1e-9 / per))
    else:
        print("# tie: %d clk_out rising edges over cycles 54..63 against %d expected: not measured"
              % (len(e_tie), 10 * NMUL))
    if len(e[(e >= r[32]) & (e < r[64])]) >= 32 * NMUL - 2:
        sp, fc = loopmeas.spur_dbc(t, clk, r[32], r[64], F_REF, F_T)
        figures["spur_dbc"] = sp
    else:
        print("# spur: clk_out is off N x 300 MHz over cycles 32..63: not measured")
    if shift is not None:
        m = (t >= r[shift]) & (t < r[64])
        tm_, im_ = t[m], iip[m]
        charge = float(np.sum(0.5 * (im_[1:] + im_[:-1]) * np.diff(tm_)))
        figures["power_mw"] = -charge / (tm_[-1] - tm_[0]) * VDD * 1e3
    else:
        print("# power: no tracking cycles, not measured")
    hi, lo = loopmeas.pulses(t, clk, VDD / 2, r[32], r[64])
    if len(hi) >= 10 and len(lo) >= 10:
        duty = hi.sum() / (hi.sum() + lo.sum())
        print("duty_pct = %.2f" % (100 * duty))
        print("min_pulse_ps = %.2f" % (1e12 * min(hi.min(), lo.min())))
        print("min_pulse_pct = %.2f" % (100 * min(hi.min(), lo.min()) / (1 / 4.5e9)))
    else:
        print("# duty: too few clk_out pulses over cycles 32..63, not measured")
    for k2, v in figures.items():
        print("%s = %.4g" % (k2, v))
    with open(os.path.join(RUN, "lock.json"), "w") as f:
        json.dump({"corner": CORNER, "nmul": NMUL, "cycles": CYCLES,
                   "phase_error_ps": [None if np.isnan(x) else x * 1e12 for x in pe],
                   "lock": lock, "tracking": trk, "therm_count": cnt_c, "integral": int_c,
                   "preset": preset, "figures": figures,
                   "shift_cycle": shift, "lock_flag_cycle": first_lock}, f, indent=1)

if __name__ == "__main__":
    main()
