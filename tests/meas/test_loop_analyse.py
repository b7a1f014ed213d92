import math
import unittest

import numpy as np

import loopmeas as lm
from loopmeas import MeasError

VDD = 0.7
FR = 300e6
TR = 1 / FR
T0 = 5e-9
CYC = 64


def square(phase, k=40.0):
    return VDD / 2 * (1 + np.clip(k * np.sin(2 * np.pi * phase), -1, 1))


def step_at(t, cycle):
    return np.where(t > T0 + cycle * TR + 0.1e-9, VDD, 0.0)


def bump_at(t, cycle):
    """1 ps of extra delay on the output's edges, 0.2 ns wide, in the middle of a cycle."""
    return 1e-12 * np.exp(-((t - T0 - (cycle + 0.5) * TR) / 0.2e-9) ** 2)


def run(nmul=8, f_out=None, div_locked=True, pe=2e-12, mod=0.4e-12, lock_from=20, gear_from=15,
        lock_gap=None, i_vdd=-0.15e-3, bump=None, mod_from=0):
    """A synthetic loop run: ref_clk at 300 MHz, div 2 ps late and clk_out at N x 300 MHz with
    0.4 ps of timing modulation at 300 MHz (locked), or an output off frequency."""
    f_t = nmul * FR
    f_out = f_t if f_out is None else f_out
    t = np.arange(0, T0 + (CYC + 1.5) * TR, 1e-12)
    tm = t - mod * np.sin(2 * np.pi * FR * (t - T0)) * (t >= T0 + mod_from * TR)
    if bump is not None:
        tm -= bump_at(t, bump)
    w = {"ref_clk": square(FR * (t - T0)), "clk_out": square(f_out * (tm - T0 - pe))}
    if div_locked:
        w["div"] = square(FR * (t - T0 - pe))
    else:
        w["div"] = square(f_out / nmul * (t - T0 - 100e-12))
    w["lock"] = step_at(t, lock_from)
    if lock_gap is not None:
        w["lock"][(t > T0 + lock_gap * TR) & (t < T0 + (lock_gap + 1) * TR)] = 0.0
    w["gear"] = step_at(t, gear_from)
    w["cnt"] = np.full_like(t, 8.0)
    w["integ"] = np.full_like(t, 8.3)
    w["i_vdd"] = np.full_like(t, i_vdd)
    return t, w


def analyse(t, w, nmul=8):
    return lm.analyse(t, w, T0, nmul, FR, VDD, CYC)


class LockedRun(unittest.TestCase):
    def check(self, nmul):
        t, w = run(nmul)
        fig, info, notes, pc = analyse(t, w, nmul)
        self.assertEqual(fig["lock_cycle"], 20)
        # TIE: the output's edges over cycles 54..63 written out from the modulation, against
        # their own least-squares line
        f = nmul * FR
        k = np.arange(54 * nmul, 64 * nmul)
        e = k / f + 0.4e-12 * np.sin(2 * np.pi * FR * (k / f + 2e-12))
        res = e - np.polyval(np.polyfit(k, e, 1), k)
        self.assertAlmostEqual(fig["tie_pp_ps"], (res.max() - res.min()) * 1e12, delta=0.01)
        self.assertGreater(fig["tie_pp_ps"], 0.7)
        self.assertAlmostEqual(fig["spur_dbc"], 20 * math.log10(math.pi * nmul * FR * 0.4e-12), delta=0.3)
        self.assertAlmostEqual(fig["power_mw"], 0.105, delta=1e-4)
        self.assertAlmostEqual(info["duty_pct"], 50.0, delta=0.1)
        self.assertAlmostEqual(info["phase_error_final_mean_ps"], 2.0, delta=0.05)
        self.assertEqual(info["shift_cycle"], 15)
        self.assertEqual(info["lock_flag_cycle"], 20)
        self.assertEqual(notes, [])
        np.testing.assert_allclose(pc["phase_error"], 2e-12, atol=0.05e-12)

    def test_n8(self):
        self.check(8)

    def test_n15(self):
        self.check(15)


class TieWindow(unittest.TestCase):
    def tie(self, bump):
        k = np.arange(54 * 8, 64 * 8)
        e = k / 2.4e9 + 0.4e-12 * np.sin(2 * np.pi * FR * (k / 2.4e9 + 2e-12))
        if bump is not None:
            e = e + bump_at(e + T0, bump)
        res = e - np.polyval(np.polyfit(k, e, 1), k)
        return (res.max() - res.min()) * 1e12

    def test_cycles_54_to_63(self):
        for bump in (60, 63, 50, 53, 64):
            t, w = run(8, bump=bump)
            fig = analyse(t, w)[0]
            self.assertAlmostEqual(fig["tie_pp_ps"], self.tie(bump if 54 <= bump <= 63 else None),
                                   delta=0.02, msg="bump in cycle %d" % bump)
        self.assertGreater(self.tie(60), self.tie(None) + 0.5)


class UnlockedRun(unittest.TestCase):
    def test_2394_mhz_is_not_measured(self):
        # review 3-3: an unlocked run at 2.394 GHz, even with lock and gear flags that say
        # locked from cycle 20, gives no TIE, spur or power figure, and fails the lock row
        t, w = run(8, f_out=2.394e9, div_locked=False)
        fig, info, notes, _ = analyse(t, w)
        self.assertEqual(fig["lock_cycle"], CYC)
        for k in ("tie_pp_ps", "spur_dbc", "power_mw"):
            self.assertNotIn(k, fig)
            self.assertTrue(any(n.startswith(k + ": not measured") for n in notes), notes)

    def test_locked_phase_but_output_off_frequency(self):
        # phase error and flags in lock, but clk_out 2e-4 off N x f_ref: not measured
        t, w = run(8, f_out=2.4e9 * (1 + 2e-4))
        fig, info, notes, _ = analyse(t, w)
        self.assertEqual(fig["lock_cycle"], 20)
        for k in ("tie_pp_ps", "spur_dbc", "power_mw"):
            self.assertNotIn(k, fig)
        self.assertTrue(any("2.00e-04 off" in n for n in notes), notes)
        t, w = run(8, f_out=2.4e9 * (1 - 2e-4))
        self.assertNotIn("spur_dbc", analyse(t, w)[0])

    def test_within_the_frequency_limit(self):
        t, w = run(8, f_out=2.4e9 * (1 - 0.5e-4))
        fig = analyse(t, w)[0]
        for k in ("tie_pp_ps", "spur_dbc", "power_mw"):
            self.assertIn(k, fig)

    def test_lock_lost_in_the_tie_window(self):
        t, w = run(8, lock_gap=57)
        fig, info, notes, _ = analyse(t, w)
        self.assertEqual(fig["lock_cycle"], 58)
        self.assertNotIn("tie_pp_ps", fig)
        self.assertNotIn("spur_dbc", fig)
        self.assertAlmostEqual(fig["power_mw"], 0.105, delta=1e-4)   # over cycles 58..63

    def test_late_lock_keeps_tie_only(self):
        t, w = run(8, lock_from=40)
        fig = analyse(t, w)[0]
        self.assertEqual(fig["lock_cycle"], 40)
        self.assertIn("tie_pp_ps", fig)
        self.assertNotIn("spur_dbc", fig)

    def test_never_tracking(self):
        t, w = run(8, gear_from=CYC + 1)
        fig, _, notes, _ = analyse(t, w)
        self.assertEqual(fig["lock_cycle"], CYC)
        self.assertEqual(set(fig), {"lock_cycle"})


class GarbledRun(unittest.TestCase):
    def test_nan_output_fails(self):
        t, w = run(8)
        w["clk_out"][len(t) // 2] = np.nan
        with self.assertRaisesRegex(MeasError, "not finite"):
            analyse(t, w)

    def test_missing_waveform_fails(self):
        t, w = run(8)
        del w["i_vdd"]
        with self.assertRaisesRegex(MeasError, "i_vdd"):
            analyse(t, w)

    def test_short_run_fails(self):
        t, w = run(8)
        n = len(t) * 3 // 4
        with self.assertRaisesRegex(MeasError, "ref_clk edges"):
            analyse(t[:n], {k: v[:n] for k, v in w.items()})

    def test_wrong_reference_fails(self):
        t, w = run(8)
        w["ref_clk"] = square(1.02 * FR * (t - T0))
        with self.assertRaisesRegex(MeasError, "1/f_ref"):
            analyse(t, w)


class Qualify(unittest.TestCase):
    def test_rules(self):
        lock = [True] * 64
        trk = [True] * 64
        self.assertEqual(lm.qualify(20, lock, trk, (32, 64), 2.4e9, 2.4e9), (True, ""))
        self.assertFalse(lm.qualify(None, lock, trk, (32, 64), 2.4e9, 2.4e9)[0])
        self.assertFalse(lm.qualify(33, lock, trk, (32, 64), 2.4e9, 2.4e9)[0])
        self.assertFalse(lm.qualify(20, lock, trk, (32, 64), 2.4e9 * 1.00011, 2.4e9)[0])
        self.assertFalse(lm.qualify(20, lock, trk, (32, 64), 2.4e9 * 0.99989, 2.4e9)[0])
        self.assertTrue(lm.qualify(20, lock, trk, (32, 64), 2.4e9 * 0.99991, 2.4e9)[0])
        self.assertFalse(lm.qualify(20, lock, trk, (32, 64), float("nan"), 2.4e9)[0])
        self.assertFalse(lm.qualify(20, lock, trk, (32, 64), None, 2.4e9)[0])
        trk[40] = False
        self.assertFalse(lm.qualify(20, lock, trk, (32, 64), 2.4e9, 2.4e9)[0])


if __name__ == "__main__":
    unittest.main()


class RunLength(unittest.TestCase):
    """The lock row's run is 64 cycles: TIE over 54..63 and spur over 32..63, printed with the
    figures; a run of another length is refused."""

    def test_windows(self):
        t, w = run(8)
        fig, info, _, _ = analyse(t, w)
        self.assertEqual((info["tie_first_cycle"], info["tie_last_cycle"]), (54, 63))
        self.assertEqual((info["spur_first_cycle"], info["spur_last_cycle"]), (32, 63))
        # a 1 ps bump in cycle 55 counts in TIE and one in cycle 50 does not
        t, w = run(8, bump=55)
        self.assertGreater(analyse(t, w)[0]["tie_pp_ps"], fig["tie_pp_ps"] + 0.5)
        t, w = run(8, bump=50)
        self.assertAlmostEqual(analyse(t, w)[0]["tie_pp_ps"], fig["tie_pp_ps"], delta=0.05)
        # the spur reads modulation from cycle 32 on as over the whole run, and less from cycle 40 on
        t, w = run(8, mod_from=32)
        self.assertAlmostEqual(analyse(t, w)[0]["spur_dbc"], fig["spur_dbc"], delta=1e-6)
        t, w = run(8, mod_from=40)
        self.assertLess(analyse(t, w)[0]["spur_dbc"], fig["spur_dbc"] - 0.5)

    def test_other_lengths_fail(self):
        t, w = run(8)
        for n in (48, 63, 65):
            with self.assertRaisesRegex(MeasError, "64"):
                lm.analyse(t, w, T0, 8, FR, VDD, n)
