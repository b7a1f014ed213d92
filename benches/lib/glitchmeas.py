"""Pulses, stops and restarts of clk_out for the glitch bench."""
import numpy as np

from loopmeas import MeasError, _wave, crossings

T_MIN = 1 / 4.5e9      # the shortest period, 222.2 ps
LOW = 0.1              # a full low lies below 10 % of the supply, a full high above 90 %
V_ON = 0.35            # the output is judged from this supply voltage on


def _segments(mask):
    """Number of separate runs of True in mask."""
    m = np.asarray(mask, dtype=bool)
    if not m.any():
        return 0
    return int(m[0]) + int(np.sum(m[1:] & ~m[:-1]))


def pulses(t, v, vdd):
    """Every pulse of v between two crossings of vdd/2: (start, end, level, width).

    A pulse that does not reach its rail (90 % of vdd high, 10 % low), and a bump inside a pulse
    that leaves the rail band and returns without crossing vdd/2, is a runt: its width is 0."""
    t, v = _wave(t, v)
    if not vdd > 0:
        raise MeasError("supply %r is not positive" % vdd)
    mid = vdd / 2
    e = sorted([(x, 1) for x in crossings(t, v, mid, True)] + [(x, 0) for x in crossings(t, v, mid, False)])
    out = []
    for (ta, ka), (tb, kb) in zip(e, e[1:]):
        if ka == kb:
            raise MeasError("two %s crossings in a row at %.6g s" % ("rising" if ka else "falling", tb))
        w = (t > ta) & (t < tb)
        seg = v[w]
        if ka == 1:
            rail = seg >= (1 - LOW) * vdd
        else:
            rail = seg <= LOW * vdd
        n = _segments(rail)
        out.append((ta, tb, ka, tb - ta if n >= 1 else 0.0))
        for _ in range(max(0, n - 1)):
            out.append((ta, tb, 1 - ka, 0.0))
    return out


def narrowest(plist, t0=-np.inf, t1=np.inf):
    """The narrowest pulse that ends inside [t0, t1): (width, start) or None."""
    sel = [(p[3], p[0]) for p in plist if t0 <= p[1] < t1]
    return min(sel) if sel else None


def edges(t, v, vdd, rising):
    return crossings(t, v, vdd / 2, rising)


def held_windows(t, ret, vdd, period, t_on, t_ready):
    """Intervals in which the output must stay low: from two periods after each rise of the
    retention control to its fall. A rise before t_ready (the supply's ramp) counts from t_on."""
    up, down = edges(t, ret, vdd, True), edges(t, ret, vdd, False)
    if len(up) == 0:
        raise MeasError("the retention control never rises")
    wins = []
    for x in up:
        s = t_on if x < t_ready else x + 2 * period
        later = down[down > x]
        wins.append((s, float(later[0]) if len(later) else float(t[-1])))
    return wins


def not_low(t, v, vdd, windows):
    """Stops that did not hold low (v above 10 % of vdd inside a held window) and restarts that did
    not begin low (v above 10 % at the window's end, where the output is released)."""
    t, v = _wave(t, v)
    bad_stop = bad_start = 0
    for a, b in windows:
        if not b > a:
            continue
        w = (t >= a) & (t <= b)
        if w.any() and float(np.max(v[w])) > LOW * vdd:
            bad_stop += 1
        if b < t[-1] and float(np.interp(b, t, v)) > LOW * vdd:
            bad_start += 1
    return bad_stop, bad_start


def phase_after(t_edge, rises):
    """Phase of t_edge in the ring period that contains it, from the rises of fb around it."""
    rises = np.asarray(rises, dtype=float)
    i = np.searchsorted(rises, t_edge) - 1
    if i < 0 or i + 1 >= len(rises):
        raise MeasError("no period of fb around %.6g s" % t_edge)
    return float((t_edge - rises[i]) / (rises[i + 1] - rises[i]))


def delays_after(rises, edges_b, limit):
    """For each edge of b, its delay from the last rise of fb before it (within limit)."""
    rises = np.asarray(rises, dtype=float)
    out = []
    for x in edges_b:
        i = np.searchsorted(rises, x) - 1
        if i >= 0 and x - rises[i] <= limit:
            out.append(float(x - rises[i]))
    return out
