import math
import os
import tempfile
import unittest

import searchcodes as sc
import tuning
from searchcodes import Curve, Unmeasured


def triangle(f, t_end, dt=1e-12, vdd=0.7):
    t, v = [], []
    k = 0
    while k * dt <= t_end:
        ph = (k * dt * f) % 1.0
        v.append(vdd * (2 * ph if ph < 0.5 else 2 - 2 * ph))
        t.append(k * dt)
        k += 1
    return t, v


def sample(fmin, fmax, codes, ffix=3e9):
    return dict(f_min=fmin, f_max=fmax, f_fixed=ffix, res={n: dict(code=c) for n, c in zip(range(8, 16), codes)})


class Edges(unittest.TestCase):
    def test_crossing_interpolated(self):
        r = sc.rises([0.0, 1.0, 2.0, 3.0], [0.0, 0.2, 0.6, 0.7], 0.35)
        self.assertEqual(len(r), 1)
        self.assertAlmostEqual(r[0], 1.375, places=12)

    def test_falling_edges_not_counted(self):
        r = sc.rises([0, 1, 2, 3, 4], [0.7, 0.0, 0.7, 0.0, 0.7], 0.35)
        self.assertEqual([round(x, 9) for x in r], [1.5, 3.5])

    def test_after(self):
        r = sc.rises([0, 1, 2, 3, 4], [0.0, 0.7, 0.0, 0.7, 0.0], 0.35, after=1.6)
        self.assertEqual([round(x, 9) for x in r], [2.5])

    def test_nan_fails(self):
        with self.assertRaises(Unmeasured):
            sc.rises([0, 1, 2], [0.0, float("nan"), 0.7], 0.35)

    def test_time_backwards_fails(self):
        with self.assertRaises(Unmeasured):
            sc.rises([0, 2, 1], [0.0, 0.7, 0.0], 0.35)

    def test_length_mismatch_fails(self):
        with self.assertRaises(Unmeasured):
            sc.rises([0, 1, 2], [0.0, 0.7], 0.35)


class Periods(unittest.TestCase):
    def test_known_frequency(self):
        t, v = triangle(3.0e9, 4e-9)
        r = sc.rises(t, v, 0.35)
        self.assertAlmostEqual(r[0], 1 / 3.0e9 / 4, delta=1e-16)
        p = sc.period_avg(r, 2, 4)
        self.assertAlmostEqual(1 / p / 3.0e9, 1.0, delta=1e-6)

    def test_skip_counts_edges(self):
        r = [0.0, 1.0, 3.0, 6.0, 10.0]
        self.assertEqual(sc.period_avg(r, 1, 2), 2.5)
        self.assertEqual(sc.period_avg(r, 2, 2), 3.5)

    def test_too_few_edges_is_none(self):
        self.assertIsNone(sc.period_avg([0.0, 1.0, 2.0], 2, 4))

    def test_bad_arguments(self):
        with self.assertRaises(ValueError):
            sc.period_avg([0.0, 1.0, 2.0], -1, 1)


class Table(unittest.TestCase):
    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_reads_rows(self):
        p = self.write("0 0.1 0.2\n1e-12 0.3 0.4\n")
        self.assertEqual(sc.read_table(p, 3), [[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4]])

    def test_missing_file(self):
        with self.assertRaises(Unmeasured):
            sc.read_table("/nonexistent/w.txt", 3)

    def test_garbled(self):
        with self.assertRaises(Unmeasured):
            sc.read_table(self.write("0 0.1 0.2\n1e-12 abc 0.4\n"), 3)

    def test_short_row(self):
        with self.assertRaises(Unmeasured):
            sc.read_table(self.write("0 0.1 0.2\n1e-12 0.3\n"), 3)

    def test_nan(self):
        with self.assertRaises(Unmeasured):
            sc.read_table(self.write("0 0.1 nan\n"), 3)

    def test_empty(self):
        with self.assertRaises(Unmeasured):
            sc.read_table(self.write(""), 3)


class Interpolation(unittest.TestCase):
    def law(self, i):
        return 2.4e9 * (i / 15e-6) ** 0.8

    def test_power_law_between_points(self):
        c = Curve([(i, self.law(i)) for i in (10e-6, 15e-6, 22e-6, 35e-6, 50e-6)])
        for i in (12e-6, 18e-6, 30e-6, 44e-6):
            self.assertAlmostEqual(c.f(i) / self.law(i), 1.0, delta=1e-9)

    def test_curved_law_within_a_unit(self):
        def f(i):
            return 1e9 * math.log(1 + i / 2e-6)
        pts = [(8e-6 * 1.17 ** k, f(8e-6 * 1.17 ** k)) for k in range(12)]
        c = Curve(pts)
        for i in (9e-6, 13e-6, 24e-6, 42e-6):
            self.assertLess(abs(c.f(i) / f(i) - 1), 5e-4)

    def test_inverse(self):
        c = Curve([(i, self.law(i)) for i in (10e-6, 20e-6, 40e-6)])
        self.assertAlmostEqual(c.inv(3.3e9) / (15e-6 * (3.3 / 2.4) ** 1.25), 1.0, delta=1e-9)

    def test_not_monotone_fails(self):
        with self.assertRaises(Unmeasured):
            Curve([(10e-6, 2e9), (20e-6, 1.9e9), (30e-6, 3e9)])

    def test_outside_fails(self):
        c = Curve([(10e-6, 2e9), (20e-6, 3e9)])
        with self.assertRaises(Unmeasured):
            c.f(30e-6)

    def test_never_extended(self):
        c = Curve([(10e-6, 2e9), (20e-6, 3e9)])
        self.assertAlmostEqual(c.f(20e-6) / 3e9, 1.0, places=12)
        for i in (9.99e-6, 20.01e-6):
            with self.assertRaises(Unmeasured):
                c.f(i)

    def test_nan_point_fails(self):
        with self.assertRaises(Unmeasured):
            Curve([(10e-6, float("nan")), (20e-6, 3e9)])

    def test_one_point_fails(self):
        with self.assertRaises(Unmeasured):
            Curve([(10e-6, 2e9)])


class Landing(unittest.TestCase):
    fk = {k: 2.4e9 * (1 + 0.001 * (k - 6)) for k in range(16)}

    def test_fraction(self):
        self.assertAlmostEqual(sc.landing(self.fk, 2.4e9 * (1 + 0.001 * 1.25)), 7.25, places=9)

    def test_exact_count(self):
        self.assertAlmostEqual(sc.landing(self.fk, 2.4e9), 6.0, places=9)

    def test_sparse_counts(self):
        fk = {k: self.fk[k] for k in (0, 5, 7, 15)}
        self.assertAlmostEqual(sc.landing(fk, 2.4e9 * 1.0005), 6.5, places=9)

    def test_unreachable_below_and_above(self):
        self.assertIsNone(sc.landing(self.fk, 2.3e9))
        self.assertIsNone(sc.landing(self.fk, 2.5e9))

    def test_not_bracketed_is_none(self):
        self.assertIsNone(sc.landing({0: 2.39e9, 1: 2.392e9}, 2.4e9))

    def test_falling_fails(self):
        with self.assertRaises(Unmeasured):
            sc.landing({0: 2.41e9, 1: 2.40e9, 2: 2.42e9}, 2.405e9)

    def test_nan_fails(self):
        with self.assertRaises(Unmeasured):
            sc.landing({0: 2.39e9, 1: float("nan")}, 2.4e9)

    def test_count_outside_fails(self):
        with self.assertRaises(Unmeasured):
            sc.landing({0: 2.39e9, 16: 2.41e9}, 2.4e9)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(sc.worst([1.0, 5.0, 3.0], True), 5.0)
        self.assertEqual(sc.worst([5.0, 1.0, 3.0], True), 5.0)
        self.assertEqual(sc.worst([1.0, 5.0, 3.0], False), 1.0)
        self.assertEqual(sc.worst([3.0, 5.0, 1.0], False), 1.0)

    def test_missing_fails(self):
        for bad in ([], [1.0, None], [1.0, float("nan")], [1.0, "2"]):
            with self.assertRaises(Unmeasured):
                sc.worst(bad, True)


class Figures(unittest.TestCase):
    def figs(self, done, n):
        return {k: v for k, v in tuning.figures(done, n) if not k.startswith("#")}

    def test_worst_over_samples_both_orders(self):
        a = sample(2.1e9, 4.9e9, [5.0, 6, 7, 8, 9, 10, 11, 4.5])
        b = sample(2.3e9, 4.6e9, [3.5, 6, 7, 8, 9, 10, 11.5, 6])
        for done in ({"a": a, "b": b}, {"b": b, "a": a}):
            f = self.figs(done, 2)
            self.assertEqual(f["f_min_ghz"], "2.30000")
            self.assertEqual(f["f_max_ghz"], "4.60000")
            self.assertEqual(f["code_min"], "3.500")
            self.assertEqual(f["code_max"], "11.500")

    def test_unreachable_leaves_codes_out(self):
        a = sample(2.1e9, 4.9e9, [5.0, 6, 7, 8, 9, 10, 11, 4.5])
        b = sample(2.3e9, 4.6e9, [None, 6, 7, 8, 9, 10, 11.5, 6])
        f = self.figs({"a": a, "b": b}, 2)
        self.assertNotIn("code_min", f)
        self.assertNotIn("code_max", f)
        self.assertIn("f_min_ghz", f)

    def test_missing_sample_leaves_all_out(self):
        a = sample(2.1e9, 4.9e9, [5.0, 6, 7, 8, 9, 10, 11, 4.5])
        f = self.figs({"a": a}, 2)
        self.assertEqual(f, {})

    def test_nan_frequency_fails(self):
        a = sample(float("nan"), 4.9e9, [5.0, 6, 7, 8, 9, 10, 11, 4.5])
        with self.assertRaises(Unmeasured):
            tuning.figures({"a": a}, 1)


class FakeOps:
    """ictrl = 10 uA x (1 + 0.01 band + 0.001 count); counts every operating point asked for."""

    def __init__(self):
        self.asked = []

    def get(self, codes):
        self.asked += list(codes)
        return [(10e-6 * (1 + 0.01 * b + 0.001 * k), 3e-6) for _, b, k in codes]


class LandingAtBand(unittest.TestCase):
    def fc(self, i):
        return i * 2.4e14  # 2.4 GHz at 10 uA

    def test_fraction_and_few_points(self):
        ops = FakeOps()
        th = {9: ops.get([(0, 0, 9)])[0][0]}
        code, why = tuning.land(8, 0, 0, self.fc, th, ops)  # 2.4 GHz x (1 + 0.001 k) = 2.4 GHz at k = 0
        self.assertIsNone(why)
        self.assertAlmostEqual(code, 0.0, places=6)
        ops = FakeOps()
        th = {9: ops.get([(0, 1, 9)])[0][0]}
        code, why = tuning.land(8, 0, 1, lambda i: i * 2.4e14 / 1.0162, th, ops)
        self.assertAlmostEqual(code, 6.2, places=6)
        self.assertLessEqual(len(set(ops.asked)), 4)

    def test_unreachable_below_at_the_lowest_codes(self):
        ops = FakeOps()
        code, why = tuning.land(8, 0, 0, lambda i: i * 2.5e14, {}, ops)
        self.assertIsNone(code)
        self.assertIn("cannot reach", why)

    def test_unreachable_above(self):
        ops = FakeOps()
        code, why = tuning.land(8, 1, 20, lambda i: i * 1.5e14, {}, ops)
        self.assertIsNone(code)
        self.assertIn("above", why)
        self.assertIn("band misses", why)


class Search(unittest.TestCase):
    def test_oracle_threshold(self):
        class Ops:
            def get(self, codes):
                return [(20e-6, 7e-6) for _ in codes]
        n, w = 10, 16
        f_thr = w * n / (w * sc.T_REF - 200e-12)
        slow = sc.Oracle(Ops(), lambda _n, i: f_thr * (1 - 1e-4), {n: 200e-12}, 0.0)
        fast = sc.Oracle(Ops(), lambda _n, i: f_thr * (1 + 1e-4), {n: 200e-12}, 0.0)
        self.assertFalse(slow(n, (0, 0, 0), w))
        self.assertTrue(fast(n, (0, 0, 0), w))
        late = sc.Oracle(Ops(), lambda _n, i: f_thr * (1 + 1e-4), {n: 200e-12}, 10e-12)
        self.assertFalse(late(n, (0, 0, 0), w))

    def test_fractional_word_takes_the_mean_current(self):
        ops = FakeOps()
        o = sc.Oracle(ops, None, {}, 0.0)
        self.assertAlmostEqual(o.ictrl((0, 0, 9.25)), 10e-6 * (1 + 0.001 * 9.25), places=15)
        self.assertAlmostEqual(o.ictrl((0, 0, 9)), 10e-6 * (1 + 0.001 * 9), places=15)
        with self.assertRaises(Unmeasured):
            o.ictrl((0, 0, 16.5))


class ChainPoints(unittest.TestCase):
    """The curve's points take the operating point's ictrl at each code and the transient's f."""

    class Sim:
        op_dev = 0.0

    def runner(self, got):
        def run(sim, seed, tag, items):
            return [(i, f) for i, f in got]
        return run

    def test_points_at_the_operating_points(self):
        sim = self.Sim()
        items = [dict(code=(0, 0, 0)), dict(code=(1, 3, 9))]
        ops = FakeOps()
        want = [x[0] for x in ops.get([(0, 0, 0), (1, 3, 9)])]
        pts, _ = sc.chain_points(sim, ops, None, "t", items, self.runner([(want[0] * 1.001, 1.7e9),
                                                                             (want[1] * 0.998, 2.9e9)]))
        self.assertEqual(pts, [(want[0], 1.7e9), (want[1], 2.9e9)])
        self.assertAlmostEqual(sim.op_dev, 0.002, places=9)

    def test_a_failed_run_fails(self):
        def run(sim, seed, tag, items):
            return [(1e-5, 2e9), Unmeasured("stopped")]
        with self.assertRaises(Unmeasured):
            sc.chain_points(self.Sim(), FakeOps(), None, "t", [dict(code=(0, 0, 0)), dict(code=(0, 1, 0))], run)


if __name__ == "__main__":
    unittest.main()


class FakeSim:
    def __init__(self):
        self.n_ops, self.t_ops, self.servers, self.logs, self.runs = 0, 0.0, [], [], 0
        self.op_fallback = [0] * (len(sc.OP_LADDER) + 1)

    def log(self, s):
        self.logs.append(s)


class OpLadder(unittest.TestCase):
    """OpServer.get over the DC ladder with the simulator replaced: {code: set of steps that converge}."""

    def server(self, good):
        srv = sc.OpServer(FakeSim(), None, "t")
        srv.tried, srv.settled = [], []

        def one(lv, code):
            srv.tried.append((code, lv))
            return [1e-4 * (1 + code[1]), 1e-5] if lv in good.get(code, ()) else None

        def settle(miss):
            srv.settled += miss
            for c in miss:
                srv.memo[c] = [2e-4, 2e-5]
        srv._one, srv._settle = one, settle
        return srv

    def test_first_step_first(self):
        srv = self.server({(0, 1, 0): {0, 1}})
        self.assertEqual(srv.get([(0, 1, 0)]), [[2e-4, 1e-5]])
        self.assertEqual(srv.tried, [((0, 1, 0), 0)])

    def test_escalated_sample_still_tries_the_first_step(self):
        # two failures at step 0 move the sample's start to step 1; a point only step 0 converges
        # is still measured by the operating point, not the settling transient
        last = len(sc.OP_LADDER) - 1
        good = {(0, 1, 0): {1}, (0, 2, 0): {1}, (0, 3, 0): {0}}
        srv = self.server(good)
        srv.get([(0, 1, 0), (0, 2, 0)])
        self.assertEqual(srv.start, 1)
        self.assertEqual(srv.get([(0, 3, 0)]), [[4e-4, 1e-5]])
        self.assertEqual([lv for c, lv in srv.tried if c == (0, 3, 0)], list(range(1, last + 1)) + [0])
        self.assertEqual(srv.settled, [])

    def test_no_step_converges_settles(self):
        srv = self.server({})
        self.assertEqual(srv.get([(1, 5, 3)]), [[2e-4, 2e-5]])
        self.assertEqual(srv.settled, [(1, 5, 3)])
        self.assertEqual(sorted(lv for _, lv in srv.tried), list(range(len(sc.OP_LADDER))))

    def test_second_solution_takes_the_next_step(self):
        # icomp 3 % low at one count of a band at step 0: the point is taken from step 1
        srv = self.server({(0, 9, 5): {0, 1}, (0, 9, 6): {0, 1}})
        srv.sim.op_stray = 0

        def one(lv, code):
            srv.tried.append((code, lv))
            low = code == (0, 9, 6) and lv == 0
            return [1e-4 * (1 + code[2] / 100.0), 0.97e-5 if low else 1e-5]
        srv._one = one
        srv.get([(0, 9, 5)])
        self.assertEqual(srv.get([(0, 9, 6)])[0][1], 1e-5)
        self.assertEqual([lv for c, lv in srv.tried if c == (0, 9, 6)], [0, 1])
        self.assertEqual(srv.sim.op_stray, 1)

    def test_start_never_moves_to_the_last_step(self):
        srv = self.server({})
        srv.get([(0, b, 0) for b in range(10)])
        self.assertLess(srv.start, len(sc.OP_LADDER) - 1)

    def test_servers_start_without_transient_op(self):
        sent = []
        srv = sc.OpServer(FakeSim(), None, "t")
        srv.sim.render = lambda *a, **k: "* deck\n"
        srv.sim.run = tempfile.mkdtemp()

        class P:
            stdin = stdout = None
        orig = sc.subprocess.Popen
        sc.subprocess.Popen = lambda *a, **k: P()
        srv._cmd = lambda lv, lines: sent.append((lv, lines)) or []
        try:
            for lv in range(len(sc.OP_LADDER)):
                srv._start(lv)
        finally:
            sc.subprocess.Popen = orig
        for lv, lines in sent:
            self.assertIn("optran %d 1 1 0 0 0" % (0 if "noopiter" in sc.OP_LADDER[lv] else 1), lines)


class LoopStepFallback(unittest.TestCase):
    def run_fallback(self, bad):
        calls, keep = [], sc.TMAX

        def fn(sim, seed, tag, items, from_zero=True):
            calls.append((tag, [it["i"] for it in items], from_zero, sc.TMAX))
            return [Unmeasured("stopped") if sc.TMAX == 4e-12 and it["i"] in bad else (it["i"], 1e9) for it in items]
        sc.TMAX = 4e-12
        try:
            out = sc._held_or_half(fn, lambda s: None, None, None, "lc_l", [dict(i=1), dict(i=2), dict(i=3)])
            self.assertEqual(sc.TMAX, 4e-12)
        finally:
            sc.TMAX = keep
        return out, calls

    def test_held_starts_only_at_the_loop_step(self):
        out, calls = self.run_fallback(set())
        self.assertEqual(out, [(1, 1e9), (2, 1e9), (3, 1e9)])
        self.assertEqual(calls, [("lc_l", [1, 2, 3], False, 4e-12)])

    def test_failed_runs_at_half_the_step_with_the_whole_ladder(self):
        out, calls = self.run_fallback({2})
        self.assertEqual(out, [(1, 1e9), (2, 1e9), (3, 1e9)])
        self.assertEqual(calls, [("lc_l", [1, 2, 3], False, 4e-12), ("lc_lh", [2], True, 2e-12)])


class DecisionMargin(unittest.TestCase):
    class Ops:
        def get(self, codes):
            return [(1e-4 * (1 + 1e-3 * c[1]), 1e-6) for c in codes]

    def oracle(self):
        # f = 2.4 GHz x (1 + 1e-4) at band 0, so that the window of 32 edges is met at 2.4 GHz
        return sc.Oracle(self.Ops(), lambda n, i: 2.4e9 * (1 + 1e-4) * i / 1e-4, {8: 0.0}, 0.0, {8: 12}, 0.001)

    def test_relative_distance_of_a_band_step(self):
        o = self.oracle()
        self.assertTrue(o(8, (0, 0, 12), 32))
        self.assertEqual(len(o.steps), 1)
        self.assertAlmostEqual(o.steps[0][3], 1e-4, delta=1e-9)

    def test_fine_steps_not_recorded(self):
        o = self.oracle()
        o(8, (0, 0, 11.5), 32)
        self.assertEqual(o.steps, [])
