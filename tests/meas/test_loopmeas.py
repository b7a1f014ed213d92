import math
import os
import tempfile
import unittest

import numpy as np

import loopmeas as lm
from loopmeas import MeasError

VDD = 0.7


def square(t, phase, k=40.0):
    """A clock from its phase in cycles: rising 50 % crossing where phase is an integer,
    falling where it is an integer + 1/2 (sharp, nearly linear edges)."""
    return VDD / 2 * (1 + np.clip(k * np.sin(2 * np.pi * phase), -1, 1))


class Crossings(unittest.TestCase):
    def test_rising_and_falling_are_not_swapped(self):
        t = np.array([0, 1, 2, 3, 4, 5], float)
        v = np.array([0, 0, 1, 1, 0, 0], float)
        np.testing.assert_allclose(lm.crossings(t, v, 0.25), [1.25])
        np.testing.assert_allclose(lm.crossings(t, v, 0.25, rising=False), [3.75])

    def test_interpolation_on_an_uneven_grid(self):
        t = np.array([0, 1e-12, 4e-12, 5e-12])
        v = np.array([0, 0.1, 0.7, 0.7])
        # 0.35 lies at 2.25 ps on the 0.1 -> 0.7 segment from 1 to 4 ps
        np.testing.assert_allclose(lm.crossings(t, v, 0.35), [1e-12 + 3e-12 * 0.25 / 0.6], rtol=1e-12)

    def test_clock_edges(self):
        t = np.arange(0, 10e-9, 0.7e-12)
        f = 2.4e9
        e = lm.crossings(t, square(t, f * t - 0.3), VDD / 2)
        np.testing.assert_allclose(e, (np.arange(len(e)) + 0.3) / f, atol=0.01e-12)
        ef = lm.crossings(t, square(t, f * t - 0.3), VDD / 2, rising=False)
        np.testing.assert_allclose(ef, (np.arange(len(ef)) + 0.8) / f, atol=0.01e-12)

    def test_nan_fails(self):
        t = np.linspace(0, 1, 11)
        v = np.sin(t * 20)
        v[4] = np.nan
        with self.assertRaisesRegex(MeasError, "not finite"):
            lm.crossings(t, v, 0.0)

    def test_length_mismatch_and_backward_time_fail(self):
        with self.assertRaises(MeasError):
            lm.crossings(np.arange(5.0), np.arange(4.0), 1.0)
        with self.assertRaisesRegex(MeasError, "backwards"):
            lm.crossings(np.array([0, 2, 1, 3.0]), np.array([0, 1, 0, 1.0]), 0.5)


class TiePP(unittest.TestCase):
    T = 1 / 4.5e9

    def test_one_displaced_edge(self):
        # 11 edges, the middle one 3 ps late: the fitted line keeps the period (symmetry), the
        # residual is 3 ps (1 - 1/11) above and 3 ps / 11 below: 3.000 ps peak to peak
        e = np.arange(11) * self.T + 1e-9
        e[5] += 3e-12
        pp, per = lm.tie_pp(e)
        self.assertAlmostEqual(pp * 1e12, 3.0, places=9)
        self.assertAlmostEqual(per / self.T, 1.0, places=12)

    def test_frequency_offset_is_not_tie(self):
        e = np.arange(90) * self.T * (1 + 2e-3)
        pp, per = lm.tie_pp(e)
        self.assertLess(pp, 1e-18)
        self.assertAlmostEqual(per / self.T, 1 + 2e-3, places=12)

    def test_alternating_edges(self):
        # +-1 ps alternating over 101 edges (symmetric about the middle, so the fit keeps the
        # period): 2 ps peak to peak
        e = np.arange(101) * self.T + 1e-12 * (-1) ** np.arange(101)
        pp, per = lm.tie_pp(e)
        self.assertAlmostEqual(pp * 1e12, 2.0, places=9)
        self.assertAlmostEqual(per / self.T, 1.0, places=12)

    def test_one_edge_fails(self):
        with self.assertRaisesRegex(MeasError, "3 needed"):
            lm.tie_pp([1e-9])
        with self.assertRaisesRegex(MeasError, "3 needed"):
            lm.tie_pp([])

    def test_garbled_edges_fail(self):
        with self.assertRaisesRegex(MeasError, "not finite"):
            lm.tie_pp([0, 1e-10, float("nan"), 3e-10])
        with self.assertRaisesRegex(MeasError, "do not increase"):
            lm.tie_pp([0, 2e-10, 1e-10, 3e-10])


class Spur(unittest.TestCase):
    FC = 4.5e9
    FR = 300e6
    T0 = 10e-9
    T1 = T0 + 32 / 300e6

    def grid(self):
        return np.arange(0, self.T1 + 1e-9, 0.5e-12)

    def test_phase_modulated_clock(self):
        # 0.4 ps peak of sinusoidal timing modulation at 300 MHz: beta = 2 pi fc 0.4 ps, each
        # sideband beta / 2 of the fundamental: 20 log10(pi 4.5e9 0.4e-12) = -44.95 dBc
        # (sharp 2 ps edges and soft 15 ps edges; the box filter of the resampling keeps the
        # sharp edges' harmonics near 64 fc from folding their sidebands onto the carrier's)
        t = self.grid()
        for a in (0.4e-12, 1.6e-12):
            ph = self.FC * (t + a * np.sin(2 * np.pi * self.FR * t))
            for k in (40.0, 4.0):
                sp, fc = lm.spur_dbc(t, square(t, ph, k), self.T0, self.T1, self.FR, self.FC)
                self.assertAlmostEqual(sp, 20 * math.log10(math.pi * self.FC * a), delta=0.3)
                self.assertAlmostEqual(fc, self.FC, delta=1e6)

    def test_larger_sideband_in_both_orders(self):
        t = self.grid()
        w = 2 * np.pi
        big, small = 10 ** (-40 / 20), 10 ** (-52 / 20)
        for up, lo in ((big, small), (small, big)):
            v = (np.cos(w * self.FC * t) + up * np.cos(w * (self.FC + self.FR) * t)
                 + lo * np.cos(w * (self.FC - self.FR) * t))
            sp, _ = lm.spur_dbc(t, v, self.T0, self.T1, self.FR, self.FC)
            self.assertAlmostEqual(sp, -40.0, delta=0.2)

    def test_other_offsets_are_not_the_reference_spur(self):
        t = self.grid()
        w = 2 * np.pi
        v = np.cos(w * self.FC * t) + 0.1 * np.cos(w * (self.FC + 150e6) * t) + 1e-3 * np.cos(w * (self.FC - self.FR) * t)
        sp, _ = lm.spur_dbc(t, v, self.T0, self.T1, self.FR, self.FC)
        self.assertAlmostEqual(sp, -60.0, delta=0.3)

    def test_nan_fails(self):
        t = self.grid()
        v = square(t, self.FC * t)
        v[len(v) // 2] = np.nan
        with self.assertRaisesRegex(MeasError, "not finite"):
            lm.spur_dbc(t, v, self.T0, self.T1, self.FR, self.FC)

    def test_flat_output_fails(self):
        t = self.grid()
        with self.assertRaisesRegex(MeasError, "carrier"):
            lm.spur_dbc(t, np.zeros_like(t), self.T0, self.T1, self.FR, self.FC)

    def test_window_outside_the_run_fails(self):
        t = self.grid()
        with self.assertRaisesRegex(MeasError, "outside"):
            lm.spur_dbc(t, square(t, self.FC * t), self.T0, self.T1 + 5e-9, self.FR, self.FC)


class LockCycle(unittest.TestCase):
    def run_of(self, n=64):
        return np.zeros(n), [True] * n, [True] * n

    def test_known_lock(self):
        pe, lock, trk = self.run_of()
        pe[:18] = np.linspace(100e-12, 12e-12, 18)
        lock[:25] = [False] * 25
        trk[:17] = [False] * 17
        lc, m = lm.lock_cycle(pe, lock, trk)
        self.assertEqual(lc, 25)
        self.assertEqual(m, 0.0)

    def test_last_bad_cycle_in_both_orders(self):
        pe, lock, trk = self.run_of()
        pe[20] = 11e-12           # phase error out at 20, flag low up to 14
        lock[:15] = [False] * 15
        self.assertEqual(lm.lock_cycle(pe, lock, trk)[0], 21)
        pe, lock, trk = self.run_of()
        pe[14] = -11e-12          # phase error out at 14 (other sign), flag low up to 20
        lock[:21] = [False] * 21
        self.assertEqual(lm.lock_cycle(pe, lock, trk)[0], 21)

    def test_tolerance_is_about_the_final_mean(self):
        pe, lock, trk = self.run_of()
        pe[:] = 30e-12
        pe[10] = 39e-12
        pe[11] = 21e-12
        self.assertEqual(lm.lock_cycle(pe, lock, trk)[0], 0)
        pe[12] = 41e-12
        self.assertEqual(lm.lock_cycle(pe, lock, trk)[0], 13)

    def test_gear_counts(self):
        pe, lock, trk = self.run_of()
        trk[40] = False
        self.assertEqual(lm.lock_cycle(pe, lock, trk)[0], 41)

    def test_unlocked_at_the_end(self):
        pe, lock, trk = self.run_of()
        lock[-1] = False
        self.assertIsNone(lm.lock_cycle(pe, lock, trk)[0])
        pe, lock, trk = self.run_of()
        pe[-1] = np.nan          # a cycle without its div edge
        self.assertIsNone(lm.lock_cycle(pe, lock, trk)[0])
        pe, lock, trk = self.run_of()
        pe[:] = np.arange(64) * 8.3e-12   # steady drift of 0.25 % of a reference period
        self.assertIsNone(lm.lock_cycle(pe, lock, trk)[0])

    def test_garbled_input_fails(self):
        pe, lock, trk = self.run_of()
        with self.assertRaisesRegex(MeasError, "lock"):
            lm.lock_cycle(pe[:-1], lock, trk)
        with self.assertRaisesRegex(MeasError, "needed"):
            lm.lock_cycle(pe[:5], lock[:5], trk[:5])
        with self.assertRaisesRegex(MeasError, "flags"):
            lm.lock_cycle(pe, [0.5] * 64, trk)


class Landing(unittest.TestCase):
    def test_mean_of_the_last_cycles(self):
        x = np.full(64, 9.0)
        x[-10:] = np.linspace(8.0, 8.9, 10)
        self.assertAlmostEqual(lm.landing(x, [1] * 64, [1] * 64), 8.45, places=12)
        x[-11] = 100.0
        self.assertAlmostEqual(lm.landing(x, [1] * 64, [1] * 64), 8.45, places=12)

    def test_out_of_lock_or_garbled_fails(self):
        x = np.full(64, 9.0)
        lock = [1] * 64
        lock[-3] = 0
        with self.assertRaisesRegex(MeasError, "lock and tracking"):
            lm.landing(x, lock, [1] * 64)
        with self.assertRaisesRegex(MeasError, "lock and tracking"):
            lm.landing(x, [1] * 64, [0] * 64)
        x[-1] = np.nan
        with self.assertRaisesRegex(MeasError, "not finite"):
            lm.landing(x, [1] * 64, [1] * 64)
        with self.assertRaises(MeasError):
            lm.landing(np.full(64, 9.0), [1] * 63, [1] * 64)


class PhaseErrors(unittest.TestCase):
    def test_sign_and_missing_edges(self):
        tr = 1 / 300e6
        r = np.arange(5) * tr + 1e-9
        d = np.array([r[0] + 100e-12, r[1] - 20e-12, r[3] + 5e-12, r[3] + 6e-12])
        pe = lm.phase_errors(r, d, tr)
        np.testing.assert_allclose(pe[:2], [100e-12, -20e-12], rtol=1e-9)
        self.assertTrue(np.isnan(pe[2]))     # no div edge
        self.assertTrue(np.isnan(pe[3]))     # two div edges
        self.assertTrue(np.isnan(pe[4]))

    def test_garbled_fails(self):
        with self.assertRaises(MeasError):
            lm.phase_errors([np.nan], [0.0], 1e-9)
        with self.assertRaises(MeasError):
            lm.phase_errors([0.0], [np.nan], 1e-9)


class PulsesDuty(unittest.TestCase):
    def wave(self, hi, lo, n=40):
        hi = [hi] * n if np.isscalar(hi) else hi
        lo = [lo] * n if np.isscalar(lo) else lo
        ts, vs, t = [], [], 0.0
        for h, l in zip(hi, lo):
            ts += [t, t + 1e-12, t + h, t + h + 1e-12]
            vs += [0, VDD, VDD, 0]
            t += h + l
        return np.array(ts), np.array(vs)

    def test_known_duty(self):
        t, v = self.wave(120e-12, 100e-12)
        hi, lo = lm.pulses(t, v, VDD / 2, 0.1e-9, 8e-9)
        np.testing.assert_allclose(hi, 120e-12, rtol=1e-9)
        np.testing.assert_allclose(lo, 100e-12, rtol=1e-9)
        d, mp = lm.duty(t, v, VDD / 2, 0.1e-9, 8e-9)
        self.assertAlmostEqual(d, 120 / 220, places=6)
        self.assertAlmostEqual(mp * 1e12, 100.0, places=6)

    def test_one_narrow_pulse_in_both_orders(self):
        hi, lo = [120e-12] * 40, [100e-12] * 40
        hi[7], lo[12] = 95e-12, 88e-12
        t, v = self.wave(hi, lo)
        self.assertAlmostEqual(lm.duty(t, v, VDD / 2, 0.1e-9, 8e-9)[1] * 1e12, 88.0, places=6)
        t, v = self.wave(lo, hi)
        self.assertAlmostEqual(lm.duty(t, v, VDD / 2, 0.1e-9, 8e-9)[1] * 1e12, 88.0, places=6)

    def test_narrowest_in_both_orders(self):
        t, v = self.wave(90e-12, 130e-12)
        self.assertAlmostEqual(lm.duty(t, v, VDD / 2, 0.1e-9, 8e-9)[1] * 1e12, 90.0, places=6)
        t, v = self.wave(130e-12, 90e-12)
        self.assertAlmostEqual(lm.duty(t, v, VDD / 2, 0.1e-9, 8e-9)[1] * 1e12, 90.0, places=6)

    def test_too_few_pulses_fail(self):
        t, v = self.wave(120e-12, 100e-12, n=3)
        with self.assertRaisesRegex(MeasError, "needed"):
            lm.duty(t, v, VDD / 2, 0, 1e-9)
        with self.assertRaisesRegex(MeasError, "empty"):
            lm.pulses(t, v, VDD / 2, 1e-9, 1e-9)


class Power(unittest.TestCase):
    def test_known_mean(self):
        t = np.linspace(0, 10e-9, 1001)
        i = np.where(t < 5e-9, -1e-3, -3e-3)
        self.assertAlmostEqual(lm.mean_power(t, i, 0.7, 1e-9, 9e-9) * 1e3, 1.4, delta=1e-3)
        self.assertAlmostEqual(lm.mean_power(t, i, 0.7, 6e-9, 9e-9) * 1e3, 2.1, places=9)

    def test_sign_and_garbled_fail(self):
        t = np.linspace(0, 10e-9, 101)
        with self.assertRaisesRegex(MeasError, "sign"):
            lm.mean_power(t, np.full_like(t, 1e-3), 0.7, 0, 9e-9)
        i = np.full_like(t, -1e-3)
        i[50] = np.nan
        with self.assertRaisesRegex(MeasError, "not finite"):
            lm.mean_power(t, i, 0.7, 0, 9e-9)
        with self.assertRaisesRegex(MeasError, "outside"):
            lm.mean_power(t, np.full_like(t, -1e-3), 0.7, 0, 11e-9)


class ReadWrdata(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def write(self, text):
        p = os.path.join(self.d, "w.txt")
        with open(p, "w") as f:
            f.write(text)
        return p

    def test_good(self):
        a = lm.read_wrdata(self.write("0 1 2\n1e-9 3 4\n2e-9 5 6\n"), 3, 2e-9)
        self.assertEqual(a.shape, (3, 3))

    def test_missing_short_garbled(self):
        with self.assertRaisesRegex(MeasError, "wrote no"):
            lm.read_wrdata(os.path.join(self.d, "none.txt"), 3)
        with self.assertRaisesRegex(MeasError, "stops at"):
            lm.read_wrdata(self.write("0 1 2\n1e-9 3 4\n"), 3, 2e-9)
        with self.assertRaisesRegex(MeasError, "columns"):
            lm.read_wrdata(self.write("0 1\n1e-9 3\n"), 3)
        with self.assertRaisesRegex(MeasError, "not readable"):
            lm.read_wrdata(self.write("0 1 2\n1e-9 x 4\n"), 3)
        with self.assertRaisesRegex(MeasError, "not finite"):
            lm.read_wrdata(self.write("0 1 2\n1e-9 nan 4\n"), 3)


if __name__ == "__main__":
    unittest.main()
