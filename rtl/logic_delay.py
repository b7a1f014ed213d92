#!/usr/bin/env python3
# The logic's lag of the band-search decision beyond the ring's start latency (case 2-4), an
# ESTIMATE from the flow's ASAP7 RVT Liberty until the flow routes the paths: release flop, inverter
# and buffer to ring_rst/div_rst, two div clock-tree buffers, window-counter flop and inverter,
# setup of the synchroniser's first flop (the reference clock tree is common and cancels).
# --check: fail unless rtl/saatick_pkg.sv's LOGIC_DELAY_PS equals the TT sum.
import gzip, os, re, sys

LIB = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/lib/NLDM")
CORNERS = {"TT": ("220123", "220122"), "SS": ("220123", "220122"), "FF": ("220123", "220122")}
SLEW_CLK = 20.0      # ps, clock and data slews at the cells' inputs
LOAD_INV = 0.7       # fF: one inverter input
LOAD_PIN = 5.0       # fF: wire and the analog input (ring_rst or div_rst)
LOAD_TREE = 8.0      # fF: one level of the div tree (about 12 flop clock pins)
LOAD_SYNC = 1.0      # fF: the synchroniser's D pin and a short wire


def read(path):
    op = gzip.open if path.endswith(".gz") else open
    with op(path, "rt") as f:
        return f.read()


def cell_text(lib, cell):
    i = lib.find("cell (%s)" % cell)
    if i < 0:
        raise SystemExit("logic_delay: cell %s not in the Liberty" % cell)
    depth, j = 0, lib.index("{", i)
    for k in range(j, len(lib)):
        depth += {"{": 1, "}": -1}.get(lib[k], 0)
        if depth == 0:
            return lib[i:k]
    raise SystemExit("logic_delay: unterminated cell %s" % cell)


def groups(text, head):
    """(header args, body) of every group 'head (...) {...}' at any depth."""
    out = []
    for m in re.finditer(r"\b%s\s*\(([^)]*)\)\s*\{" % head, text):
        depth, j = 0, m.end() - 1
        for k in range(j, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                out.append((m.group(1).strip(), text[j + 1:k]))
                break
    return out


def table(body, name):
    g = groups(body, name)
    if not g:
        raise SystemExit("logic_delay: no %s table" % name)
    b = g[0][1]
    ix = [list(map(float, re.search(r"%s\s*\(\s*\"([^\"]*)\"" % n, b).group(1).split(",")))
          for n in ("index_1", "index_2")]
    rows = re.search(r"values\s*\((.*?)\)\s*;", b, re.S).group(1)
    vals = [list(map(float, r.split(","))) for r in re.findall(r"\"([^\"]*)\"", rows)]
    return ix[0], ix[1], vals


def interp(tab, x, y):
    i1, i2, v = tab

    def seg(ix, q):
        for k in range(len(ix) - 1):
            if q <= ix[k + 1] or k == len(ix) - 2:
                return k, (q - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    lo = v[a][b] + fb * (v[a][b + 1] - v[a][b])
    hi = v[a + 1][b] + fb * (v[a + 1][b + 1] - v[a + 1][b])
    return lo + fa * (hi - lo)


def arc(lib, cell, pin, related, kind, x, y):
    c = cell_text(lib, cell)
    for args, body in groups(c, "pin"):
        if args != pin:
            continue
        for _, t in groups(body, "timing"):
            if re.search(r"related_pin\s*:\s*\"?%s\"?\s*;" % related, t) and \
                    (kind in ("cell_rise", "cell_fall") or re.search(r"timing_type\s*:\s*\"?%s" % kind.split(":")[0], t)):
                if kind in ("cell_rise", "cell_fall"):
                    return interp(table(t, kind), x, y)
                return max(interp(table(t, k), x, y) for k in ("rise_constraint", "fall_constraint"))
    raise SystemExit("logic_delay: no arc %s %s<-%s %s" % (cell, pin, related, kind))


def worst(lib, cell, pin, related, x, y):
    return max(arc(lib, cell, pin, related, k, x, y) for k in ("cell_rise", "cell_fall"))


def estimate(corner):
    seq = read(os.path.join(LIB, "asap7sc7p5t_SEQ_RVT_%s_nldm_%s.lib" % (corner, CORNERS[corner][0])))
    inv = read(os.path.join(LIB, "asap7sc7p5t_INVBUF_RVT_%s_nldm_%s.lib.gz" % (corner, CORNERS[corner][1])))
    ff, nv, bf = "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"
    parts = {
        "release_clk_to_q": worst(seq, ff, "QN", "CLK", SLEW_CLK, LOAD_INV),
        "release_inverter": worst(inv, nv, "Y", "A", SLEW_CLK, LOAD_INV),
        "release_buffer": worst(inv, bf, "Y", "A", SLEW_CLK, LOAD_PIN),
        "div_tree": 2 * worst(inv, bf, "Y", "A", SLEW_CLK, LOAD_TREE),
        "counter_clk_to_q": worst(seq, ff, "QN", "CLK", SLEW_CLK, LOAD_INV),
        "counter_inverter": worst(inv, nv, "Y", "A", SLEW_CLK, LOAD_SYNC),
        "sync_setup": arc(seq, ff, "D", "CLK", "setup_rising", SLEW_CLK, SLEW_CLK),
    }
    return parts


def main():
    tot = {}
    for corner in ("TT", "SS", "FF"):
        p = estimate(corner)
        tot[corner] = sum(p.values())
        print("# %s: " % corner + ", ".join("%s %.1f" % (k, v) for k, v in p.items()))
        print("logic_delay_%s_ps = %.1f" % (corner.lower(), tot[corner]))
    if "--check" in sys.argv:
        pkg = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "saatick_pkg.sv")).read()
        m = re.search(r"LOGIC_DELAY_PS\s*=\s*(\d+)", pkg)
        if not m:
            print("logic_delay: LOGIC_DELAY_PS not found in saatick_pkg.sv")
            return 1
        if int(m.group(1)) != round(tot["TT"]):
            print("logic_delay: saatick_pkg.sv has %s ps, the Liberty estimate is %d ps" % (m.group(1), round(tot["TT"])))
            return 1
        print("saatick_pkg LOGIC_DELAY_PS = %s matches the TT estimate" % m.group(1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
