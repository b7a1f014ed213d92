#!/usr/bin/env python3
"""powerup: clk_out on a 2 ns supply ramp, before and after the logic's reset sets clk_retain."""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import benchenv  # noqa: E402
import loopmeas  # noqa: E402
from transloop import saatick_ports  # noqa: E402

T_RAMP = 2e-9              # supply from 0 to vdd
T_SET = 2e-9               # the logic's reset sets clk_retain, ring_rst and div_rst
EDGE = 10e-12
TSTOP = 20e-9
TMAX = 2e-12
V_START = 0.35             # clk_out is judged from this supply voltage on
LOW_PCT = 10.0             # clk_out below this share of the supply

# the logic's outputs after its reset (rtl: codes full, rc 128, N = 8, retention and holds set)
RESET = dict(rng1=1, rng0=1, rc7=1, clk_retain=1, ring_rst=1, div_rst=1,
             **{"band%d" % b: 1 for b in range(8)}, **{"therm%d" % b: 1 for b in range(15)})
# the ones that the reset sets: low until T_SET, the ring free to run and retention released
SET_BY_RESET = ("clk_retain", "ring_rst", "div_rst")
OUTPUTS = ("ref_in", "clk_out", "ref_clk", "bb", "div", "fb")


def logic_lines(ports):
    lines = []
    for p in ports:
        if p in OUTPUTS:
            continue
        if p in SET_BY_RESET:
            lines.append("V_%s %s 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (p, p, T_SET, T_SET + EDGE))
        elif RESET.get(p):
            lines.append("V_%s %s vip 0" % (p, p))
        else:
            lines.append("V_%s %s 0 0" % (p, p))
    return "\n".join(lines)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    B = benchenv.Bench("powerup")
    os.makedirs(B.run, exist_ok=True)
    with open(os.path.join(B.run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n"
                % os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = os.path.join(B.run, "kit.sp")
    r = subprocess.run([sys.executable, os.path.join(B.root, "benches/lib/kitcells.py"), kit,
                        "DFFLQNx1_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R", "HB1xp67_ASAP7_75t_R",
                        "AND2x2_ASAP7_75t_R"], capture_output=True, text=True)
    if r.returncode != 0:
        B.fail("kit cells: %s" % r.stderr.strip())
    parents = [os.path.join(B.root, "cells", c + ".sp") for c in ("ring", "osc", "divider", "saatick")]
    ports = saatick_ports(parents[-1])

    with open(os.path.join(B.root, "benches/powerup/powerup.sp")) as f:
        text = f.read()
    subs = dict(HEADER=B.header, NETLIST=B.netlist, KIT=kit, PARENTS="\n".join(".include %s" % p for p in parents),
                IP_PORTS=" ".join(ports), LOGIC=logic_lines(ports), T_RAMP="%.6e" % T_RAMP,
                TSTOP="%.6e" % TSTOP, TMAX="%.3g" % TMAX, OUT="powerup.txt")
    for k, v in subs.items():
        text = text.replace("@%s@" % k, v)
    with open(os.path.join(B.run, "powerup.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(B.run, "powerup.log"), "w") as log:
        p = subprocess.run(["ngspice", "-b", "powerup.sp"], cwd=B.run, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(B.run, "powerup.log")) as f:
        log = f.read()
    if p.returncode != 0:
        B.fail("ngspice exited %d (powerup.log)" % p.returncode)
    for bad in ("Timestep too small", "simulation(s) aborted", "Error", "error:"):
        if bad in log:
            B.fail("powerup.log says '%s'" % bad)
    try:
        a = loopmeas.read_wrdata(os.path.join(B.run, "powerup.txt"), 6, TSTOP)
    except loopmeas.MeasError as e:
        B.fail(str(e))
    t, sup, clk, por, ictrl, fb = (a[:, i] for i in range(6))

    # CLK_OUT FROM 0.35 V ON
    on = sup >= V_START
    if not np.any(on):
        B.fail("the supply never reached %.2f V" % V_START)
    ratio = clk[on] / sup[on] * 100
    k = int(np.argmax(ratio))
    print("clk_out_max_pct = %.3f" % ratio[k])
    print("clk_out_max_at_ns = %.3f" % (t[on][k] * 1e9))
    print("clk_out_low_failures = %d" % (1 if ratio[k] >= LOW_PCT else 0))

    # POWER-ON RESET
    up = t >= T_RAMP
    fall = loopmeas.crossings(t[up], por[up], B.vdd / 2, rising=False)
    if len(fall):
        print("por_release_ns = %.3f" % (fall[0] * 1e9))
        print("por_margin_after_set_ns = %.3f" % ((fall[0] - T_SET) * 1e9))
    else:
        print("# por never released by %.1f ns" % (TSTOP * 1e9))
    print("por_end_mv = %.2f" % (por[-1] * 1e3))
    print("por_released_failures = %d" % (0 if len(fall) and por[-1] < 0.1 * B.vdd else 1))

    # CURRENT CHAIN AND RING
    late = np.abs(ictrl - ictrl[-1]) > 0.005
    print("ictrl_settled_ns = %.3f" % (t[np.nonzero(late)[0][-1]] * 1e9 if np.any(late) else 0.0))
    fb_edges = loopmeas.crossings(t, fb, B.vdd / 2)
    print("fb_rising_edges_before_set = %d" % int(np.sum(fb_edges < T_SET)))


if __name__ == "__main__":
    main()
