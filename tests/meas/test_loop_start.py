import os
import unittest

import numpy as np

import loopmeas as lm
import transloop as tl
from loopmeas import MeasError

VDD = 0.7
FR = 300e6
TR = 1 / FR
T0 = 2e-9
CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cases", "loop_start")


def square(phase, k=40.0):
    return VDD / 2 * (1 + np.clip(k * np.sin(2 * np.pi * phase), -1, 1))


def start(pe, gear_from=20):
    t = np.arange(0, T0 + 4 * TR, 1e-12)
    w = {"ref_clk": square(FR * (t - T0)), "div": square(FR * (t - T0 - pe)),
         "gear": np.where(t > T0 + gear_from * TR, VDD, 0.0)}
    return t, w


def read_case(name):
    a = lm.read_wrdata(os.path.join(CASES, name), 5)
    t0 = float(a[0, 0]) + 0.5e-9
    return a[:, 0], {"ref_clk": a[:, 1], "div": a[:, 2], "gear": a[:, 3], "lock": a[:, 4]}, t0


class Synthetic(unittest.TestCase):
    def test_on_time_either_sign(self):
        for pe in (100e-12, 95.5e-12, 104.5e-12):
            got, gear = lm.check_start(*start(pe), T0, FR, VDD, 100e-12)
            self.assertAlmostEqual(got, pe, delta=0.05e-12)
            self.assertFalse(gear)
        got, _ = lm.check_start(*start(-100e-12), T0, FR, VDD, -100e-12)
        self.assertAlmostEqual(got, -100e-12, delta=0.05e-12)

    def test_mistimed_fails(self):
        for pe in (106e-12, 94e-12, 120e-12, 2e-12):
            with self.assertRaisesRegex(MeasError, "not \\+100 \\+- 5 ps"):
                lm.check_start(*start(pe), T0, FR, VDD, 100e-12)
        with self.assertRaisesRegex(MeasError, "not -100 \\+- 5 ps"):
            lm.check_start(*start(-106e-12), T0, FR, VDD, -100e-12)

    def test_wrong_sign_fails(self):
        with self.assertRaisesRegex(MeasError, "begins at -100.0 ps"):
            lm.check_start(*start(-100e-12), T0, FR, VDD, 100e-12)
        with self.assertRaisesRegex(MeasError, "begins at \\+100.0 ps"):
            lm.check_start(*start(100e-12), T0, FR, VDD, -100e-12)

    def test_tracking_gear_fails(self):
        with self.assertRaisesRegex(MeasError, "tracking gear"):
            lm.check_start(*start(100e-12, gear_from=-1), T0, FR, VDD, 100e-12)

    def test_missing_or_garbled_fails(self):
        t, w = start(100e-12)
        w["div"] = np.zeros_like(t)
        with self.assertRaisesRegex(MeasError, "no single div edge"):
            lm.check_start(t, w, T0, FR, VDD, 100e-12)
        t, w = start(100e-12)
        del w["gear"]
        with self.assertRaisesRegex(MeasError, "gear"):
            lm.check_start(t, w, T0, FR, VDD, 100e-12)
        t, w = start(100e-12)
        w["div"][100] = np.nan
        with self.assertRaisesRegex(MeasError, "not finite"):
            lm.check_start(t, w, T0, FR, VDD, 100e-12)
        t, w = start(100e-12)
        with self.assertRaisesRegex(MeasError, "ref_clk edges near cycle 0"):
            lm.check_start(t, w, T0 + TR / 2, FR, VDD, 100e-12)
        with self.assertRaises(MeasError):
            lm.check_start(t, w, T0, FR, VDD, float("nan"))


class Sign(unittest.TestCase):
    def test_rows(self):
        self.assertEqual(tl.phase0_for(15), 100e-12)
        self.assertEqual(tl.phase0_for(8), -100e-12)


class Cases(unittest.TestCase):
    """Cycle 0 of loop runs at tt (tests/cases/loop_start/README.md): the runs' own starts pass,
    the same start with div moved fails."""

    def test_runs_pass(self):
        for name, phase0 in (("tt_n15_late.txt", 100e-12), ("tt_n8_early.txt", -100e-12)):
            t, w, t0 = read_case(name)
            got, gear = lm.check_start(t, w, t0, FR, VDD, phase0)
            self.assertLess(abs(got - phase0), 5e-12, name)
            self.assertFalse(gear)

    def test_mistimed_and_wrong_sign_fail(self):
        for name, phase0, why in (("tt_n15_mistimed.txt", 100e-12, "not \\+100 \\+- 5 ps"),
                                  ("tt_n15_wrong_sign.txt", 100e-12, "begins at -"),
                                  ("tt_n8_mistimed.txt", -100e-12, "not -100 \\+- 5 ps"),
                                  ("tt_n15_late.txt", -100e-12, "begins at \\+")):
            t, w, t0 = read_case(name)
            with self.assertRaisesRegex(MeasError, why, msg=name):
                lm.check_start(t, w, t0, FR, VDD, phase0)


if __name__ == "__main__":
    unittest.main()
