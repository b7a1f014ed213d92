"""Measurements of the loop bench, as specification.md defines them.

Edge times come from ngspice's waveforms (wrdata text with one time column), interpolated
linearly between the simulator's points at the 50% level of vdd.
"""
import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def tie_pp(edges):
    """Peak-to-peak residual of rising edges against an ideal clock of their mean period (a
    least-squares line through edge time against edge index)."""
    k = np.arange(len(edges))
    a, b = np.polyfit(k, edges, 1)
    r = edges - (a * k + b)
    return float(r.max() - r.min()), float(a)


def spur_dbc(t, v, t0, t1, f_ref, f_carrier_hint):
    """Larger sideband at +-f_ref around the carrier against the carrier, from a Hann-windowed
    FFT of v over [t0, t1), resampled uniformly at 64 points per carrier period (hint)."""
    fs = 64.0 * f_carrier_hint
    n = int(round((t1 - t0) * fs))
    tu = t0 + np.arange(n) / fs
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    w = np.hanning(n)
    spec = np.abs(np.fft.rfft(vu * w))
    freqs = np.fft.rfftfreq(n, 1.0 / fs)
    df = freqs[1]
    # the carrier: largest bin within +-2% of the hint
    band = np.nonzero(np.abs(freqs - f_carrier_hint) < 0.02 * f_carrier_hint)[0]
    kc = band[np.argmax(spec[band])]
    # sidebands: largest bin within +-2 bins of carrier +- f_ref
    def peak(fc):
        k = int(round(fc / df))
        return spec[max(k - 2, 0):k + 3].max()
    lo, hi = peak(freqs[kc] - f_ref), peak(freqs[kc] + f_ref)
    return float(20 * np.log10(max(lo, hi) / spec[kc])), float(freqs[kc])


def lock_cycle(pe, lock, trk, tol=10e-12, final=10):
    """First reference cycle from which the lock flag stays high in the tracking gear and the
    phase error stays within +-tol of its final mean (mean over the last `final` cycles).
    pe, lock, trk: per reference cycle, index = cycle. Returns None if never locked."""
    pe = np.asarray(pe)
    m = pe[-final:].mean()
    ok = (np.abs(pe - m) <= tol) & np.asarray(lock, bool) & np.asarray(trk, bool)
    if not ok[-1]:
        return None, float(m)
    bad = np.nonzero(~ok)[0]
    return (int(bad[-1] + 1) if len(bad) else 0), float(m)


def pulses(t, v, level, t0, t1):
    """High and low pulse widths (50% to 50%) of v between t0 and t1."""
    r = crossings(t, v, level, True)
    f = crossings(t, v, level, False)
    e = sorted([(x, 1) for x in r if t0 <= x <= t1] + [(x, 0) for x in f if t0 <= x <= t1])
    hi, lo = [], []
    for (ta, ka), (tb, kb) in zip(e, e[1:]):
        (hi if ka == 1 else lo).append(tb - ta)
    return np.array(hi), np.array(lo)
