import importlib.util
import os
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
_spec = importlib.util.spec_from_file_location("match_bench", os.path.join(ROOT, "benches", "match.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

T = 1e6 / 300.0


def resp():
    return 30.0 * np.exp(-np.arange(64) / 8.0)


class Error(unittest.TestCase):
    def test_known_gap_both_orders(self):
        a = resp()
        b = a.copy()
        b[20:24] += 3.0                     # 3 ps over exactly one window of 4
        self.assertAlmostEqual(mb.match_error_pct(a, b, 30.0), 10.0, delta=1e-9)
        self.assertAlmostEqual(mb.match_error_pct(b, a, 30.0), 10.0, delta=1e-9)
        c = a.copy()
        c[20:24] -= 6.0
        self.assertAlmostEqual(mb.match_error_pct(a, c, 30.0), 20.0, delta=1e-9)
        self.assertAlmostEqual(mb.match_error_pct(c, a, -30.0), 20.0, delta=1e-9)
        d = a.copy()
        d[20:22] += 3.0                     # half a window: half the gap
        self.assertAlmostEqual(mb.match_error_pct(a, d, 30.0), 5.0, delta=1e-9)
        self.assertEqual(mb.worst_window(a, b), 20)

    def test_equal_is_zero_and_window_ends(self):
        a = resp()
        self.assertEqual(mb.match_error_pct(a, a.copy(), 30.0), 0.0)
        b = a.copy()
        b[63] += 12.0                       # the last cycle counts
        self.assertAlmostEqual(mb.match_error_pct(a, b, 30.0), 10.0, delta=1e-9)
        longer = np.concatenate([a, np.full(5, 99.0)])
        self.assertEqual(mb.match_error_pct(longer, np.concatenate([a, np.zeros(5)]), 30.0), 0.0)

    def test_garbled_fails(self):
        a = resp()
        for bad in (a[:63], np.where(np.arange(64) == 5, np.nan, a), []):
            with self.assertRaises(ValueError):
                mb.match_error_pct(a, bad, 30.0)
            with self.assertRaises(ValueError):
                mb.match_error_pct(bad, a, 30.0)
        for step in (0.0, float("nan"), float("inf")):
            with self.assertRaises(ValueError):
                mb.match_error_pct(a, a, step)


class Responses(unittest.TestCase):
    def test_origin(self):
        pe = np.concatenate([np.full(10, 7.0), np.full(64, -23.0)])
        it = np.concatenate([np.full(10, 9.5), 9.5 + 0.01 * np.arange(64)])
        rp, ri = mb.responses(pe, it, 10)
        self.assertTrue(np.allclose(rp, -30.0))
        self.assertAlmostEqual(ri[0], 0.0)
        self.assertAlmostEqual(ri[63], 0.63)

    def test_short_or_garbled_fails(self):
        pe = np.zeros(74)
        with self.assertRaises(ValueError):
            mb.responses(pe, pe, 4)          # fewer than 8 cycles before
        with self.assertRaises(ValueError):
            mb.responses(pe[:73], pe, 10)    # fewer than 64 after
        p2 = pe.copy()
        p2[6] = np.nan
        with self.assertRaises(ValueError):
            mb.responses(p2, pe, 10)

    def test_integral_move(self):
        ri = np.concatenate([np.zeros(60), [1.0, 1.2, 1.4, 1.6]])
        self.assertAlmostEqual(mb.integral_move(ri), 1.3)
        with self.assertRaises(ValueError):
            mb.integral_move(-ri)
        with self.assertRaises(ValueError):
            mb.integral_move(np.zeros(64))
        with self.assertRaises(ValueError):
            mb.integral_move([np.nan] * 64)

    def test_bb_changes(self):
        u = 4 / 256.0
        steps = [u, u, -u, u, -u, -u, u, u]            # bb 1 1 0 1 0 0 1 1: 4 changes
        it = np.concatenate([[9.0], 9.0 + np.cumsum(steps), [9.5] * 3])
        self.assertEqual(mb.bb_changes(it, 9), 4)
        ramp = 9.0 + u * np.arange(12)                  # bb held: none
        self.assertEqual(mb.bb_changes(ramp, 9), 0)
        self.assertEqual(mb.bb_changes(ramp[::-1], 9), 0)
        with self.assertRaises(ValueError):
            mb.bb_changes(ramp, 5)                      # fewer than 9 cycles before
        bad = it.copy()
        bad[4] = np.nan
        with self.assertRaises(ValueError):
            mb.bb_changes(bad, 9)

    def test_held(self):
        f = [0] * 5 + [1] * 8 + [0]
        self.assertTrue(mb.held(f, 13))
        self.assertFalse(mb.held(f, 14))
        self.assertFalse(mb.held(f, 12))
        self.assertFalse(mb.held(f, 3))


class Calibration(unittest.TestCase):
    def test_known_answer(self):
        P = {"ring_npts": 2, "ring_f0_ghz": 2.0, "ring_f1_ghz": 4.0, "ring_i0_ua": 80.0, "ring_f1x": 1.0}
        Q = mb.calibrated(P, 0.25)              # the model 0.25 % fast: every ring point slower
        self.assertAlmostEqual(Q["ring_f0_ghz"], 2.0 / 1.0025)
        self.assertAlmostEqual(Q["ring_f1_ghz"], 4.0 / 1.0025)
        self.assertEqual(Q["ring_i0_ua"], 80.0)
        self.assertEqual(Q["ring_f1x"], 1.0)
        self.assertEqual(P["ring_f0_ghz"], 2.0)  # the characterised set is left as it is
        Q = mb.calibrated(P, -0.25)
        self.assertAlmostEqual(Q["ring_f1_ghz"], 4.0 / 0.9975)

    def test_garbled_fails(self):
        P = {"ring_f0_ghz": 2.0}
        for bad in (float("nan"), 7.0, -40.0):
            with self.assertRaises(ValueError):
                mb.calibrated(P, bad)
        with self.assertRaises(ValueError):
            mb.calibrated({"ring_i0_ua": 80.0}, 0.1)


class Codes(unittest.TestCase):
    class FakeModel:
        # f = 2.4 GHz x (1 + 0.4 % a band step + 0.1 % a count) around band 100, count 8, range 0
        @staticmethod
        def model_f(P, code):
            r, b, k = code
            return 2.4e9 * (1 + 0.004 * (b - 100) + 0.001 * (k - 8)) * (1 + 10 * r)

    def test_known_answer(self):
        r, b, k = mb.model_codes(self.FakeModel, {}, 7.5)
        self.assertEqual((r, b), (0, 100))
        self.assertAlmostEqual(k, 8.0, delta=0.05)       # log-f interpolation over the counts
        r, b, k = mb.model_codes(self.FakeModel, {}, 11.9)   # nearer 12 than 8: one band lower
        self.assertEqual((r, b), (0, 99))
        self.assertAlmostEqual(k, 12.0, delta=0.05)

    def test_unreachable_fails(self):
        class Slow:
            @staticmethod
            def model_f(P, code):
                return 1.0e9
        with self.assertRaises(ValueError):
            mb.model_codes(Slow, {}, 7.5)


class ModelLog(unittest.TestCase):
    def write(self, lines):
        fd, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(fd, "w") as f:
            f.write("\n".join(lines) + "\n")
        self.addCleanup(os.remove, path)
        return path

    def log(self, n=20, step_at=12, late=(5.0, -25.0)):
        lines = []
        for k in range(n):
            t = 1000.0 + k * T
            if k == step_at:
                lines.append("s %.4f" % (t - T + 1.0))
            lines.append("r %.4f %.4f" % (t - 26.0, t - 26.0))
            lines.append("c %.4f %d %d %d" % (t, 2304 + k, 1, 1 if k != 3 else 0))
            lines.append("d %.4f" % (t + (late[0] if k < step_at else late[1])))
        return lines

    def test_known_answer(self):
        pe, it, gear, lock, k0 = mb.model_step_log(self.write(self.log()))
        self.assertEqual(k0, 12)
        self.assertEqual(len(pe), 19)
        self.assertAlmostEqual(pe[11], 5.0, places=3)
        self.assertAlmostEqual(pe[12], -25.0, places=3)
        self.assertAlmostEqual(it[0], 2305 / 256.0)   # the state after rise 0: printed at rise 1
        self.assertEqual(lock[2], 0)                  # lock printed low at rise 3
        self.assertEqual(lock[3], 1)

    def test_missing_div_edge_is_nan(self):
        lines = [x for x in self.log() if not x.startswith("d %.4f" % (1000.0 + 4 * T + 5.0))]
        pe, _, _, _, _ = mb.model_step_log(self.write(lines))
        self.assertTrue(np.isnan(pe[4]))
        self.assertTrue(np.isfinite(pe[5]))

    def test_garbled_fails(self):
        base = self.log()
        for lines in (base + ["x 1"], base + ["c 1.0 2"], base[:5] + ["c abc 1 1 1"] + base[5:],
                      [x for x in base if not x.startswith("s ")], [x for x in base if not x.startswith("d ")]):
            with self.assertRaises(ValueError):
                mb.model_step_log(self.write(lines))


if __name__ == "__main__":
    unittest.main()
