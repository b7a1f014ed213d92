import math
import os
import tempfile
import unittest

import numpy as np

import jitter_budget as jb

T = 222.2e-12
VDD = 0.7


def h_true(ph):
    return -5e4 + 6e4 * np.sin(2 * np.pi * ph)


def synthetic_kicks(nkick=50, q=1e-19, parity=30e-15, sign=1.0, gap=3.0):
    """Five nodes, rising at 0.2 k T and falling half a period later; kicks of known h, each
    step taken at the phase the kick finds (after the steps before it)."""
    n = np.arange(200)
    edges = [0.2 * j * T + n * T + parity * (-1.0) ** n * (j % 2) for j in range(5)]
    kicks = []
    for s in range(nkick):
        j = s % 5
        ph = ((s // 5) / 10 + j / 50) % 1.0
        tk = 10 * T + s * gap * T + (0.2 * j + ph) * T
        kicks.append((tk, j, q))
        falls = edges[j][:-1] + 0.5 * np.diff(edges[j])
        d = sign * h_true(jb.node_phase(edges[j], falls, tk)[0]) * q
        edges = [r + d * (r > tk) for r in edges]
    falls = [r[:-1] + 0.5 * np.diff(r) for r in edges]
    return edges, falls, kicks


class Crossings(unittest.TestCase):
    def test_sine_crossings_within_a_femtosecond(self):
        t = np.arange(0, 2e-9, 1e-12)
        v = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * 3e9 * t + 0.3)
        r = jb.crossings(t, v, VDD / 2)
        want = (np.arange(1, 7) * 2 * np.pi - 0.3) / (2 * np.pi * 3e9)
        want = want[want < t[-2]]
        self.assertEqual(r.size, want.size)
        self.assertLess(np.max(np.abs(r - want)), 1e-15)
        f = jb.crossings(t, v, VDD / 2, rising=False)
        self.assertLess(abs(f[0] - (np.pi - 0.3) / (2 * np.pi * 3e9)), 1e-15)

    def test_nan_fails(self):
        t = np.arange(10.0)
        v = np.sin(t)
        v[4] = np.nan
        with self.assertRaises(jb.JitterError):
            jb.crossings(t, v, 0.0)


class Isf(unittest.TestCase):
    def test_known_isf(self):
        edges, falls, kicks = synthetic_kicks()
        res, tfit, rms = jb.isf_from_edges(edges, falls, kicks, T * 1.001, T)
        self.assertAlmostEqual(tfit / T, 1.0, places=9)
        self.assertLess(rms, 1e-19)
        for node, ph, h in res:
            self.assertLess(abs(h - h_true(ph)), 2e-3 * 6e4, (node, ph, h))

    def test_known_isf_at_the_budget_gap(self):
        edges, falls, kicks = synthetic_kicks(gap=jb.KICK_GAP)
        res, tfit, rms = jb.isf_from_edges(edges, falls, kicks, T, T)
        self.assertLess(rms, 1e-19)
        self.assertEqual(len(res), 50)
        for node, ph, h in res:
            self.assertLess(abs(h - h_true(ph)), 2e-3 * 6e4, (node, ph, h))

    def test_sign_kept(self):
        edges, falls, kicks = synthetic_kicks(sign=-1.0)
        res, _, _ = jb.isf_from_edges(edges, falls, kicks, T, T)
        for node, ph, h in res:
            self.assertLess(abs(h + h_true(ph)), 2e-3 * 6e4)

    def test_node_phase_warps_duty(self):
        r = np.array([0.0, 100.0, 200.0])
        f = np.array([30.0, 130.0])
        p = jb.node_phase(r, f, [15.0, 30.0, 65.0, 115.0])
        self.assertTrue(np.allclose(p, [0.25, 0.5, 0.75, 0.25]))

    def test_too_few_kicks_fail(self):
        edges, falls, kicks = synthetic_kicks(nkick=19)
        with self.assertRaises(jb.JitterError):
            jb.isf_from_edges(edges, falls, kicks, T, T)

    def test_nan_edge_fails(self):
        edges, falls, kicks = synthetic_kicks()
        edges[2] = edges[2].copy()
        edges[2][40] = np.nan
        with self.assertRaises(jb.JitterError):
            jb.isf_from_edges(edges, falls, kicks, T, T)

    def test_missing_edge_fails(self):
        edges, falls, kicks = synthetic_kicks()
        edges[1] = np.delete(edges[1], 30)
        with self.assertRaises(jb.JitterError):
            jb.isf_from_edges(edges, falls, kicks, T, T)


class Psd(unittest.TestCase):
    f = np.logspace(4, math.log10(150e6), 13)

    def test_flat(self):
        got = jb.integrate_psd(self.f, np.full(self.f.size, 2e-24))
        self.assertAlmostEqual(got / (2e-24 * (150e6 - 1e4)), 1.0, places=9)

    def test_one_over_f2(self):
        got = jb.integrate_psd(self.f, 3e-10 / self.f ** 2)
        self.assertAlmostEqual(got / (3e-10 * (1 / 1e4 - 1 / 150e6)), 1.0, places=9)

    def test_one_over_f(self):
        got = jb.integrate_psd(self.f, 5e-20 / self.f)
        self.assertAlmostEqual(got / (5e-20 * math.log(150e6 / 1e4)), 1.0, places=9)

    def test_short_band_fails(self):
        with self.assertRaises(jb.JitterError):
            jb.integrate_psd(self.f[1:], np.ones(self.f.size - 1))

    def test_nan_fails(self):
        s = np.ones(self.f.size)
        s[3] = np.nan
        with self.assertRaises(jb.JitterError):
            jb.integrate_psd(self.f, s)

    def test_first_order_loop(self):
        f = np.logspace(4, math.log10(150e6), 400)
        fb, sy = 10e6, 1e-14
        var = jb.output_variances(f, {"ring": np.full(f.size, sy)}, {},
                                  jb.loop_h(lambda x: 1 / (1 + 1j * x / fb), f)[0])
        want = sy / (4 * math.pi ** 2 * fb) * (math.atan(150e6 / fb) - math.atan(1e4 / fb))
        self.assertAlmostEqual(var["ring"] / want, 1.0, places=3)
        var = jb.output_variances(f, {}, {"ref": np.full(f.size, 1e-30)},
                                  jb.loop_h(lambda x: 1 / (1 + 1j * x / fb), f)[0])
        want = 1e-30 * fb * (math.atan(150e6 / fb) - math.atan(1e4 / fb))
        self.assertAlmostEqual(var["ref"] / want, 1.0, places=3)

    def test_bb_loop_limits(self):
        f = np.array([1e3, 150e6])
        h = jb.bb_loop_transfer(f, **jb.DEFAULT_LOOP)
        self.assertAlmostEqual(abs(h[0]), 1.0, places=4)
        self.assertLess(abs(h[1]), 0.5)

    def test_loop_forms(self):
        f = np.logspace(4, math.log10(150e6), 20)
        h1, _ = jb.loop_h(dict(jb.DEFAULT_LOOP), f)
        h2, _ = jb.loop_h({"f": f, "H": h1}, f)
        self.assertTrue(np.allclose(h1, h2))
        with self.assertRaises(jb.JitterError):
            jb.loop_h({"k_bb": 1e12}, f)
        with self.assertRaises(jb.JitterError):
            jb.loop_h({"f": f[2:], "H": h1[2:]}, f)


class Shares(unittest.TestCase):
    def test_unequal_both_orders(self):
        for var in ({"ring": 4.0, "dacs": 1.0}, {"dacs": 1.0, "ring": 4.0}):
            s = jb.shares(var)
            self.assertEqual(s[0][0], "ring")
            self.assertAlmostEqual(s[0][1], 0.8)
            self.assertAlmostEqual(s[1][1], 0.2)
            self.assertAlmostEqual(s[0][2], 2.0)

    def test_garbled_fail(self):
        for var in ({}, {"a": float("nan")}, {"a": -1.0}, {"a": 0.0}):
            with self.assertRaises(jb.JitterError):
                jb.shares(var)


class Tables(unittest.TestCase):
    def write(self, text):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "t.txt")
        with open(p, "w") as f:
            f.write(text)
        return p

    def test_blocks(self):
        p = self.write("frequency onoise_n.x1.npsa\n1e4 2e-12\n1e8 1e-12\n"
                       "frequency onoise_n.x1.npsa\n1e4 3e-12\n1e8 1e-12\n")
        names, blocks = jb.read_table(p)
        self.assertEqual(len(blocks), 2)
        self.assertEqual(blocks[1][0, 1], 3e-12)

    def test_missing_output_fails(self):
        with self.assertRaises(jb.JitterError):
            jb.read_table("/nonexistent/ring_frozen.txt")

    def test_nan_and_short_rows_fail(self):
        for text in ("frequency a\n1e4 nan\n", "frequency a b\n1e4 1\n", "1e4 1\n", "frequency a\n"):
            with self.assertRaises(jb.JitterError):
                jb.read_table(self.write(text))

    def test_frozen_parse(self):
        names = ["frequency", "onoise_n.x1.npsa", "onoise_n.x1.npsa_1overf", "onoise_n.x1.npsa_id"]
        b = np.array([[1e4, 2e-12, 1.5e-12, 1e-12], [1e8, 1e-12, 1.5e-14, 1e-12]])
        out = jb.parse_frozen(names, [b, b], 2, 1e4, 1e8)
        d = out[(1, "npsa")]
        self.assertAlmostEqual(d["fl"][0] / 2.25e-24, 1.0)
        self.assertAlmostEqual(d["th"][0] / (1e-24 - 2.25e-28), 1.0)
        self.assertAlmostEqual(d["gamma"][0], 1.0)
        with self.assertRaises(jb.JitterError):
            jb.parse_frozen(names[:2], [b[:, :2]] * 2, 2, 1e4, 1e8)
        with self.assertRaises(jb.JitterError):
            jb.parse_frozen(names, [b], 2, 1e4, 1e8)

    def test_group_noise_counts_each_device_once(self):
        names = ["frequency", "onoise_r.xbias.r1", "onoise_r.xbias.r1_thermal", "onoise_n.xbias.nd1",
                 "onoise_n.xbias.nd1_1overf", "onoise_n.xrb.npda", "onoise_spectrum"]
        a = np.array([[1e4, 2e-12, 2e-12, 3e-12, 2.9e-12, 1e-12, 9e-12]])
        g = jb.group_noise(names, a)
        self.assertAlmostEqual(g["xbias"][0] / 13e-24, 1.0)
        self.assertAlmostEqual(g["xrb"][0] / 1e-24, 1.0)
        with self.assertRaises(jb.JitterError):
            jb.group_noise(["frequency", "onoise_spectrum"], a[:, :2])


if __name__ == "__main__":
    unittest.main()
