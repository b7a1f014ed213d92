import os

import numpy as np

RUN_CYCLES = 64     # the lock row's run, from cycle 0
F_TOL = 1e-4        # output frequency within 1e-4 of N x f_ref for TIE, spur and power
TIE_LAST = 10       # TIE over cycles 54..63
SPUR_FROM = 32      # spur, duty and pulses over cycles 32..63
START_TOL = 5e-12   # cycle 0's phase error within 5 ps of the run's own


# garbled or missing input: the bench fails with the reason (an unlocked run is not an error:
# its TIE, spur and power are said not measured)
class MeasError(ValueError):
    pass


def _finite(name, x, n_min=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise MeasError("%s is not a one-dimensional series" % name)
    if len(a) < n_min:
        raise MeasError("%s has %d values, %d needed" % (name, len(a), n_min))
    if not np.all(np.isfinite(a)):
        raise MeasError("%s holds %d values that are not finite" % (name, int(np.sum(~np.isfinite(a)))))
    return a


def _wave(t, v):
    t = _finite("time", t, 2)
    v = _finite("waveform", v, 2)
    if len(t) != len(v):
        raise MeasError("time has %d points, the waveform %d" % (len(t), len(v)))
    if np.any(np.diff(t) < 0):
        raise MeasError("time runs backwards")
    return t, v


def read_wrdata(path, ncols, tstop=None):
    """ngspice wrdata text (wr_singlescale: time, then ncols - 1 vectors)."""
    if not os.path.isfile(path):
        raise MeasError("the simulation wrote no %s" % os.path.basename(path))
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise MeasError("%s is not readable: %s" % (os.path.basename(path), e))
    if a.shape[0] < 2:
        raise MeasError("%s holds %d rows" % (os.path.basename(path), a.shape[0]))
    if a.shape[1] != ncols:
        raise MeasError("%s has %d columns, expected %d" % (os.path.basename(path), a.shape[1], ncols))
    if not np.all(np.isfinite(a)):
        raise MeasError("%s holds values that are not finite" % os.path.basename(path))
    if tstop is not None and a[-1, 0] < tstop - 1e-12:
        raise MeasError("%s stops at %.4g s, before its stop time %.4g s"
                        % (os.path.basename(path), a[-1, 0], tstop))
    return a


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    t, v = _wave(t, v)
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def tie_pp(edges):
    """Peak-to-peak residual of rising edges against an ideal clock of their mean period (a
    least-squares line through edge time against edge index), and that period."""
    e = _finite("edge times", edges, 3)
    if np.any(np.diff(e) <= 0):
        raise MeasError("edge times do not increase")
    k = np.arange(len(e))
    a, b = np.polyfit(k, e - e[0], 1)
    r = (e - e[0]) - (a * k + b)
    return float(r.max() - r.min()), float(a)


def spur_dbc(t, v, t0, t1, f_ref, f_carrier_hint):
    """Larger sideband at +-f_ref around the carrier against the carrier, from a Hann-windowed
    FFT of v over [t0, t1), resampled uniformly at 64 points per carrier period (hint)."""
    t, v = _wave(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError("spur window %.4g..%.4g s lies outside the waveform %.4g..%.4g s" % (t0, t1, t[0], t[-1]))
    if not 0 < f_ref < f_carrier_hint:
        raise MeasError("spur: f_ref %.4g and carrier %.4g Hz" % (f_ref, f_carrier_hint))
    if (t1 - t0) * f_ref < 4:
        raise MeasError("spur window holds %.2f reference periods, at least 4 needed" % ((t1 - t0) * f_ref))
    fs = 64.0 * f_carrier_hint
    n = int(round((t1 - t0) * fs))
    # each sample the mean of v over its interval (the integral of the simulator's piecewise
    # linear waveform): a box filter, so the sharp edges' harmonics near fs do not alias their
    # timing sidebands onto the carrier's
    tb = t0 + np.arange(n + 1) / fs
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    vu = np.diff(np.interp(tb, t, cum)) * fs
    vu = vu - vu.mean()
    spec = np.abs(np.fft.rfft(vu * np.hanning(n)))
    freqs = np.fft.rfftfreq(n, 1.0 / fs)
    df = freqs[1]
    band = np.nonzero(np.abs(freqs - f_carrier_hint) < 0.02 * f_carrier_hint)[0]
    kc = band[np.argmax(spec[band])]
    if spec[kc] <= 0:
        raise MeasError("spur: no carrier near %.4g Hz" % f_carrier_hint)

    def peak(fc):
        k = int(round(fc / df))
        return spec[max(k - 2, 0):k + 3].max()

    side = max(peak(freqs[kc] - f_ref), peak(freqs[kc] + f_ref))
    if side >= spec[kc]:
        raise MeasError("spur: a sideband is as large as the carrier (no carrier)")
    if side <= 0:
        raise MeasError("spur: both sidebands are exactly zero")
    return float(20 * np.log10(side / spec[kc])), float(freqs[kc])


def phase_errors(ref_edges, div_edges, t_ref):
    """Per reference cycle, the div rising edge within half a reference period of the ref_clk
    rising edge minus that edge (positive: div late); NaN where there is not exactly one."""
    r = _finite("ref_clk edges", ref_edges, 1)
    d = np.asarray(div_edges, dtype=float)
    if d.ndim != 1 or not np.all(np.isfinite(d)):
        raise MeasError("div edges are garbled")
    pe = np.full(len(r), np.nan)
    for c, rc in enumerate(r):
        near = d[np.abs(d - rc) < t_ref / 2]
        if len(near) == 1:
            pe[c] = near[0] - rc
    return pe


def lock_cycle(pe, lock, trk, tol=10e-12, final=10):
    """First reference cycle from which the lock flag stays high in the tracking gear and the
    phase error stays within +-tol of its final mean (mean over the last `final` cycles).
    pe, lock, trk: per reference cycle, index = cycle; pe NaN where a cycle had no single div
    edge. Returns (cycle, final mean), or (None, final mean or NaN) if the run never locked."""
    pe = np.asarray(pe, dtype=float)
    lock = np.asarray(lock)
    trk = np.asarray(trk)
    if pe.ndim != 1 or not len(pe) == len(lock) == len(trk):
        raise MeasError("lock: %d phase errors, %d lock and %d gear samples" % (len(pe), len(lock), len(trk)))
    if len(pe) < final:
        raise MeasError("lock: %d cycles, at least %d needed" % (len(pe), final))
    if not (np.isin(lock, (0, 1)).all() and np.isin(trk, (0, 1)).all()):
        raise MeasError("lock: flags other than 0 and 1")
    if not (tol > 0):
        raise MeasError("lock: tolerance %r" % tol)
    tail = pe[-final:]
    if not np.all(np.isfinite(tail)):
        return None, float("nan")
    m = float(tail.mean())
    with np.errstate(invalid="ignore"):
        ok = np.isfinite(pe) & (np.abs(pe - m) <= tol) & lock.astype(bool) & trk.astype(bool)
    if not ok[-1]:
        return None, m
    bad = np.nonzero(~ok)[0]
    return (int(bad[-1] + 1) if len(bad) else 0), m


def landing(integral, lock, trk, final=10):
    """The loop's landing: the integral word's mean (units) over the last `final` cycles, which
    must all be in lock and in the tracking gear."""
    x = _finite("integral", integral, final)
    lock = np.asarray(lock, bool)
    trk = np.asarray(trk, bool)
    if not len(x) == len(lock) == len(trk):
        raise MeasError("landing: %d integral, %d lock and %d gear samples" % (len(x), len(lock), len(trk)))
    if not (lock[-final:].all() and trk[-final:].all()):
        raise MeasError("landing: the last %d cycles are not all in lock and tracking" % final)
    return float(x[-final:].mean())


def pulses(t, v, level, t0, t1):
    """High and low pulse widths (level to level) of v between t0 and t1."""
    if not t0 < t1:
        raise MeasError("pulse window %.4g..%.4g s is empty" % (t0, t1))
    r = crossings(t, v, level, True)
    f = crossings(t, v, level, False)
    e = sorted([(x, 1) for x in r if t0 <= x <= t1] + [(x, 0) for x in f if t0 <= x <= t1])
    hi, lo = [], []
    for (ta, ka), (tb, kb) in zip(e, e[1:]):
        if ka == kb:
            raise MeasError("two %s crossings in a row at %.6g s" % ("rising" if ka else "falling", tb))
        (hi if ka == 1 else lo).append(tb - ta)
    return np.array(hi), np.array(lo)


def duty(t, v, level, t0, t1, n_min=10):
    """Duty (high time over high and low time) and the narrowest pulse, high or low."""
    hi, lo = pulses(t, v, level, t0, t1)
    if len(hi) < n_min or len(lo) < n_min:
        raise MeasError("%d high and %d low pulses, %d of each needed" % (len(hi), len(lo), n_min))
    n = min(len(hi), len(lo))  # whole periods only
    return float(hi[:n].sum() / (hi[:n].sum() + lo[:n].sum())), float(min(hi.min(), lo.min()))


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn through a supply source over [t0, t1): ngspice's source current flows
    into its positive node, so a source that delivers power reads negative current."""
    t, i = _wave(t, i_supply)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError("power window %.4g..%.4g s lies outside the waveform %.4g..%.4g s" % (t0, t1, t[0], t[-1]))
    g = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    ig = np.interp(g, t, i)
    charge = float(np.sum(0.5 * (ig[1:] + ig[:-1]) * np.diff(g)))
    p = -charge / (t1 - t0) * vdd
    if not p > 0:
        raise MeasError("the supply delivers no power (%.4g W): source sign or wiring" % p)
    return p


def qualify(lc, lock, trk, window, f_out, f_target, f_tol=F_TOL):
    """Whether a figure over the reference cycles `window` (start, stop) may be measured: the
    run locked (lc), it holds tracking and lock over the window, and the output's frequency over
    the locked cycles lies within f_tol of the target. Returns (True, '') or (False, reason)."""
    w0, w1 = window
    if lc is None:
        return False, "the run did not lock"
    if lc > w0:
        return False, "tracking lock from cycle %d, after the window's start %d" % (lc, w0)
    if w1 > len(lock) or not (np.all(np.asarray(lock[w0:w1], bool)) and np.all(np.asarray(trk[w0:w1], bool))):
        return False, "lock or tracking drops in cycles %d..%d" % (w0, w1 - 1)
    if f_out is None or not np.isfinite(f_out):
        return False, "no output frequency over the locked cycles"
    if abs(f_out / f_target - 1) > f_tol:
        return False, "output %.6g GHz is %.2e off N x f_ref %.6g GHz (limit %.0e)" % (
            f_out / 1e9, f_out / f_target - 1, f_target / 1e9, f_tol)
    return True, ""


def check_start(t, w, t0, f_ref, vdd, phase0, tol=START_TOL):
    """Cycle 0 must start phase0 (div minus ref_clk, of its sign) within tol, in the acquisition
    gear. Returns (phase error, gear) at cycle 0; a start off either raises MeasError."""
    t_ref = 1.0 / f_ref
    for k in ("ref_clk", "div", "gear"):
        if k not in w:
            raise MeasError("start: no %s waveform" % k)
    if not (np.isfinite(phase0) and abs(phase0) < t_ref / 4 and tol > 0):
        raise MeasError("start: phase error %r or tolerance %r" % (phase0, tol))
    r = crossings(t, w["ref_clk"], vdd / 2)
    r = r[np.abs(r - t0) < t_ref / 4]
    if len(r) != 1:
        raise MeasError("start: %d ref_clk edges near cycle 0, one needed" % len(r))
    d = crossings(t, w["div"], vdd / 2)
    pe = phase_errors(r, d, t_ref)[0]
    if not np.isfinite(pe):
        raise MeasError("start: no single div edge within half a reference period of cycle 0")
    tm = r[0] + t_ref / 2
    if tm > t[-1]:
        raise MeasError("start: the run ends inside cycle 0")
    gear = bool(np.interp(tm, t, w["gear"]) > vdd / 2)
    if abs(pe - phase0) > tol:
        raise MeasError("start: cycle 0 begins at %+.1f ps of phase error, not %+.0f +- %.0f ps (div %s)"
                        % (pe * 1e12, phase0 * 1e12, tol * 1e12, "late" if phase0 > 0 else "early"))
    if gear:
        raise MeasError("start: cycle 0 is in the tracking gear, not the acquisition gear")
    return float(pe), gear


def analyse(t, w, t0, nmul, f_ref, vdd, cycles, tol=10e-12):
    """The loop run's figures from its waveforms. w: dict of series on t (ref_clk, div, clk_out,
    lock, gear, cnt, integ, i_vdd); t0 about cycle 0's ref_clk edge. Returns (figures, info,
    notes, per_cycle): figures are the judged ones, info informative numbers, notes the
    reasons a figure was not measured."""
    t_ref = 1.0 / f_ref
    f_t = nmul * f_ref
    if cycles != RUN_CYCLES:
        raise MeasError("a run of %r cycles: the lock row's run is %d" % (cycles, RUN_CYCLES))
    TIE_WINDOW = (cycles - TIE_LAST, cycles)
    SPUR_WINDOW = (SPUR_FROM, cycles)
    for k in ("ref_clk", "div", "clk_out", "lock", "gear", "cnt", "integ", "i_vdd"):
        if k not in w:
            raise MeasError("no %s waveform" % k)
        _wave(t, w[k])
    r = crossings(t, w["ref_clk"], vdd / 2)
    r = r[r > t0 - t_ref / 2][:cycles + 1]
    if len(r) < cycles + 1:
        raise MeasError("%d ref_clk edges from cycle 0, %d needed" % (len(r), cycles + 1))
    if np.any(np.abs(np.diff(r) / t_ref - 1) > 0.01):
        raise MeasError("ref_clk edges are not 1/f_ref apart")
    d = crossings(t, w["div"], vdd / 2)
    pe = phase_errors(r[:cycles], d, t_ref)
    tm = r[:cycles] + t_ref / 2
    lock = [bool(x > vdd / 2) for x in np.interp(tm, t, w["lock"])]
    trk = [bool(x > vdd / 2) for x in np.interp(tm, t, w["gear"])]
    per_cycle = {"phase_error": pe, "lock": lock, "tracking": trk,
                 "therm_count": np.interp(tm, t, w["cnt"]), "integral": np.interp(tm, t, w["integ"])}
    if "rc" in w:
        per_cycle["rc"] = np.interp(tm, t, _wave(t, w["rc"])[1])
    info, notes, figures = {}, [], {}
    lost = int(np.sum(~np.isfinite(pe)))
    if lost:
        notes.append("%d of %d cycles had no single div edge within half a reference period" % (lost, cycles))
    lc, pe_mean = lock_cycle(pe, lock, trk, tol, 10)
    info["tie_first_cycle"], info["tie_last_cycle"] = TIE_WINDOW[0], TIE_WINDOW[1] - 1
    info["spur_first_cycle"], info["spur_last_cycle"] = SPUR_WINDOW[0], SPUR_WINDOW[1] - 1
    info["shift_cycle"] = next((c for c in range(cycles) if trk[c]), None)
    info["lock_flag_cycle"] = next((c for c in range(cycles) if lock[c]), None)
    info["phase_error_cycle0_ps"] = pe[0] * 1e12
    info["phase_error_final_mean_ps"] = pe_mean * 1e12
    tail = pe[-10:]
    info["phase_error_last10_pp_ps"] = (tail.max() - tail.min()) * 1e12 if np.all(np.isfinite(tail)) else float("nan")
    if lc is not None:
        figures["lock_cycle"] = lc
    else:
        # no cycle qualifies: the earliest cycle a lock could count from is past the run's end,
        # so the figure is the run's length, which the row (<= 30) reads as unmet
        notes.append("lock: not reached within the %d cycles of the run (lock flag, tracking gear and "
                     "+-10 ps do not all hold at its end); lock_cycle is printed as %d" % (cycles, cycles))
        figures["lock_cycle"] = cycles
    e = crossings(t, w["clk_out"], vdd / 2)
    f_out = None
    if lc is not None:
        el = e[(e >= r[lc]) & (e < r[cycles])]
        if len(el) >= 3:
            f_out = 1.0 / tie_pp(el)[1]
            info["f_out_locked_ghz"] = f_out / 1e9
            info["f_out_offset_ppm"] = (f_out / f_t - 1) * 1e6
    ok, why = qualify(lc, lock, trk, TIE_WINDOW, f_out, f_t)
    if ok:
        et = e[(e >= r[TIE_WINDOW[0]]) & (e < r[TIE_WINDOW[1]])]
        tie, per = tie_pp(et)
        figures["tie_pp_ps"] = tie * 1e12
        info["f_out_tie_window_offset_ppm"] = (1.0 / per / f_t - 1) * 1e6
    else:
        notes.append("tie_pp_ps: not measured (%s)" % why)
    ok, why = qualify(lc, lock, trk, SPUR_WINDOW, f_out, f_t)
    if ok:
        sp, fc = spur_dbc(t, w["clk_out"], r[SPUR_WINDOW[0]], r[SPUR_WINDOW[1]], f_ref, f_t)
        figures["spur_dbc"] = sp
        info["spur_carrier_ghz"] = fc / 1e9
    else:
        notes.append("spur_dbc: not measured (%s)" % why)
    ok, why = qualify(lc, lock, trk, (lc if lc is not None else cycles, cycles), f_out, f_t)
    if ok:
        figures["power_mw"] = mean_power(t, w["i_vdd"], vdd, r[lc], r[cycles]) * 1e3
        info["power_window"] = "cycles %d..%d" % (lc, cycles - 1)
    else:
        notes.append("power_mw: not measured (%s)" % why)
    try:
        du, mp = duty(t, w["clk_out"], vdd / 2, r[SPUR_WINDOW[0]], r[SPUR_WINDOW[1]])
        info["duty_pct"] = 100 * du
        info["min_pulse_ps"] = 1e12 * mp
        info["min_pulse_pct"] = 100 * mp * 4.5e9
    except MeasError as x:
        notes.append("duty: not measured over cycles %d..%d (%s)" % (SPUR_WINDOW[0], SPUR_WINDOW[1] - 1, x))
    return figures, info, notes, per_cycle
