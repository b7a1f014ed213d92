import unittest

import numpy as np

import glitchmeas as gm
from loopmeas import MeasError

VDD = 0.7


def wave(points, dt=0.5e-12):
    """A piecewise-linear waveform on a fine grid from (time, volts) corners."""
    t0, t1 = points[0][0], points[-1][0]
    t = np.arange(t0, t1 + dt / 2, dt)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


def clock(t, period, duty=0.5, t0=0.0, edge=10e-12):
    """A trapezoid clock, low before t0, rising at t0 + k period (edges edge long, 50 % at the middle)."""
    ph = ((t - t0) / period) % 1.0
    hi = duty * period
    v = np.where((ph * period) < hi, VDD, 0.0)
    # linear edges centred on the switching instants
    x = ph * period
    r = np.clip((x + edge / 2) / edge, 0, 1)                # rise around x = 0
    f = np.clip((hi + edge / 2 - x) / edge, 0, 1)           # fall around x = hi
    r2 = np.clip((x - period + edge / 2) / edge, 0, 1)      # next rise around x = period
    v = VDD * np.maximum(np.minimum(r, f), r2)
    return np.where(t < t0 - edge, 0.0, v)


class Pulses(unittest.TestCase):
    def test_known_widths(self):
        t, v = wave([(0, 0), (100e-12, 0), (110e-12, VDD), (200e-12, VDD), (210e-12, 0),
                     (300e-12, 0), (310e-12, VDD), (400e-12, VDD)])
        p = gm.pulses(t, v, VDD)
        self.assertEqual([x[2] for x in p], [1, 0])
        np.testing.assert_allclose([x[3] for x in p], [100e-12, 100e-12], atol=0.01e-12)

    def test_runt_that_misses_the_rail_counts_zero(self):
        # a high pulse that crosses the middle but peaks at 0.55 V (below 90 % of 0.7 V)
        t, v = wave([(0, 0), (100e-12, 0), (120e-12, 0.55), (140e-12, 0), (300e-12, 0)])
        p = gm.pulses(t, v, VDD)
        self.assertEqual(len(p), 1)
        self.assertEqual(p[0][2], 1)
        self.assertEqual(p[0][3], 0.0)
        self.assertEqual(gm.narrowest(p)[0], 0.0)

    def test_bump_inside_a_low_counts_as_a_runt(self):
        # low, leaves the low band (to 0.2 V) and returns without crossing the middle, then rises
        t, v = wave([(0, VDD), (50e-12, VDD), (60e-12, 0), (100e-12, 0), (120e-12, 0.2), (140e-12, 0),
                     (200e-12, 0), (210e-12, VDD), (300e-12, VDD)])
        p = gm.pulses(t, v, VDD)
        widths = sorted(x[3] for x in p)
        self.assertEqual(widths[0], 0.0)
        self.assertEqual(len([x for x in p if x[3] == 0.0]), 1)
        full = [x for x in p if x[3] > 0]
        self.assertEqual(len(full), 1)
        np.testing.assert_allclose(full[0][3], 150e-12, atol=0.01e-12)

    def test_both_orders_of_a_clock(self):
        # the same clock read from high and from low start gives the same narrowest pulse
        period = 222.2e-12
        t = np.arange(0, 3e-9, 0.5e-12)
        for duty in (0.45, 0.55):
            v = clock(t, period, duty, t0=100e-12)
            w = gm.narrowest(gm.pulses(t, v, VDD))[0]
            np.testing.assert_allclose(w, min(duty, 1 - duty) * period, atol=0.05e-12)
            w2 = gm.narrowest(gm.pulses(t, VDD - v, VDD))[0]
            np.testing.assert_allclose(w2, w, atol=0.05e-12)

    def test_narrowest_window(self):
        plist = [(0.0, 1.0, 1, 1.0), (1.0, 1.5, 0, 0.5), (1.5, 3.0, 1, 1.5)]
        self.assertEqual(gm.narrowest(plist), (0.5, 1.0))
        self.assertEqual(gm.narrowest(plist, 2.0, 4.0), (1.5, 1.5))
        self.assertIsNone(gm.narrowest(plist, 5.0, 6.0))

    def test_garbled_input_raises(self):
        with self.assertRaises(MeasError):
            gm.pulses(np.array([0.0, 1.0, 0.5]), np.array([0.0, 0.7, 0.0]), VDD)
        with self.assertRaises(MeasError):
            gm.pulses(np.array([0.0, 1.0]), np.array([0.0, np.nan]), VDD)
        with self.assertRaises(MeasError):
            gm.pulses(np.array([0.0, 1.0]), np.array([0.0, 0.7]), 0.0)


class Windows(unittest.TestCase):
    def test_held_windows_and_not_low(self):
        period = 200e-12
        # retention up at 1 ns, down at 3 ns; the output high at 1.1 ns (inside the first two
        # periods: allowed), then a bump at 2 ns (a stop not held) and high at the release
        t, ret = wave([(0, 0), (1e-9, 0), (1.01e-9, VDD), (3e-9, VDD), (3.01e-9, 0), (4e-9, 0)])
        _, out = wave([(0, 0), (1.1e-9, 0), (1.11e-9, VDD), (1.2e-9, VDD), (1.21e-9, 0),
                       (2e-9, 0), (2.01e-9, 0.2), (2.02e-9, 0), (2.99e-9, 0), (3.0e-9, VDD), (4e-9, VDD)])
        wins = gm.held_windows(t, ret, VDD, period, t_on=0.0, t_ready=0.5e-9)
        self.assertEqual(len(wins), 1)
        np.testing.assert_allclose(wins[0][0], 1.005e-9 + 2 * period, atol=0.01e-12)
        np.testing.assert_allclose(wins[0][1], 3.005e-9, atol=0.01e-12)
        self.assertEqual(gm.not_low(t, out, VDD, wins), (1, 1))
        # a clean stop: low throughout and at the release
        self.assertEqual(gm.not_low(t, np.zeros_like(t), VDD, wins), (0, 0))

    def test_power_up_window_counts_from_supply(self):
        t, ret = wave([(0, 0), (0.2e-9, VDD), (2e-9, VDD), (2.01e-9, 0), (3e-9, 0)])
        wins = gm.held_windows(t, ret, VDD, 200e-12, t_on=0.1e-9, t_ready=0.5e-9)
        self.assertEqual(wins[0][0], 0.1e-9)

    def test_no_retention_raises(self):
        t = np.linspace(0, 1e-9, 11)
        with self.assertRaises(MeasError):
            gm.held_windows(t, np.zeros_like(t), VDD, 200e-12, 0.0, 0.5e-9)


class Phases(unittest.TestCase):
    def test_phase_and_delay(self):
        rises = np.array([0.0, 200e-12, 400e-12, 600e-12])
        self.assertAlmostEqual(gm.phase_after(250e-12, rises), 0.25)
        with self.assertRaises(MeasError):
            gm.phase_after(700e-12, rises)
        np.testing.assert_allclose(gm.delays_after(rises, [260e-12, 1.5e-9], 400e-12), [60e-12])


if __name__ == "__main__":
    unittest.main()
