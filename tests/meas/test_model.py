import importlib.util
import math
import os
import random
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)


def first_order(f, fc):
    return 1.0 / (1.0 + 1j * f / fc)


class Edges(unittest.TestCase):
    def test_crossings_known(self):
        t = np.linspace(0, 10e-9, 20001)
        v = 0.35 + 0.35 * np.sin(2 * math.pi * 1e9 * t)
        r = mb.crossings(t, v, 0.35, True)
        f = mb.crossings(t, v, 0.35, False)
        self.assertAlmostEqual(r[1] - r[0], 1e-9, delta=1e-13)
        self.assertAlmostEqual(f[0], 0.5e-9, delta=1e-13)    # falling at half a period, not rising
        self.assertAlmostEqual(r[0], 1e-9, delta=1e-13)       # v starts on the level: not an edge

    def test_crossings_garbled(self):
        t = np.linspace(0, 1e-9, 11)
        v = np.full(11, 0.1)
        v[3] = float("nan")
        with self.assertRaises(ValueError):
            mb.crossings(t, v, 0.35)
        with self.assertRaises(ValueError):
            mb.crossings([], [], 0.35)

    def test_period(self):
        e = 1e-9 + np.arange(12) * 222.2e-12
        self.assertAlmostEqual(mb.period_from_edges(e, 2, 6), 222.2e-12, delta=1e-16)
        with self.assertRaises(ValueError):
            mb.period_from_edges(e[:1], 0, 1)
        with self.assertRaises(ValueError):
            mb.period_from_edges(e[::-1], 0, 4)

    def test_delay_after(self):
        a = np.array([1.0, 2.0, 3.0])
        b = np.array([1.25, 2.25, 3.25])
        self.assertTrue(np.allclose(mb.delay_after(a, b, 0.5), 0.25))
        self.assertTrue(np.allclose(mb.delay_after(b, a, 1.0), 0.75))   # the other way round
        with self.assertRaises(ValueError):
            mb.delay_after(a, b, 0.1)


class Bbpd(unittest.TestCase):
    def test_flip_known_any_order(self):
        d = list(np.arange(-3, 3.01, 0.5) + 7.6)
        q = [1 if x < 7.6 else 0 for x in d]
        flip, step, mixed = mb.flip_point(d, q)
        self.assertAlmostEqual(flip, 7.35, delta=1e-9)
        self.assertEqual(mixed, 0.0)
        z = list(zip(d, q))
        random.Random(3).shuffle(z)
        self.assertAlmostEqual(mb.flip_point([a for a, _ in z], [b for _, b in z])[0], 7.35, delta=1e-9)

    def test_flip_sign(self):
        # decisions the other way round (a swapped output) do not give a flip
        d = [0, 1, 2, 3]
        with self.assertRaises(ValueError):
            mb.flip_point(d, [0, 0, 1, 1])

    def test_flip_mixed(self):
        # decisions mixed within 0.2 ps of the flip: its middle, and the half-width
        d = [4.0, 5.0, 5.2, 5.3, 5.4, 6.0]
        q = [1, 1, 0, 1, 0, 0]
        flip, step, mixed = mb.flip_point(d, q)
        self.assertAlmostEqual(flip, 5.25, delta=1e-9)
        self.assertAlmostEqual(mixed, 0.05, delta=1e-9)
        self.assertAlmostEqual(step, 0.4, delta=1e-9)

    def test_flip_garbled(self):
        with self.assertRaises(ValueError):
            mb.flip_point([0, 1, 3, 4], [1, 0, 1, 0])          # mixed over 2 ps
        with self.assertRaises(ValueError):
            mb.flip_point([0, 1, 2], [1, 2, 0])
        with self.assertRaises(ValueError):
            mb.flip_point([0, float("nan")], [1, 0])
        with self.assertRaises(ValueError):
            mb.flip_point([1.0], [1])
        with self.assertRaises(ValueError):
            mb.flip_point([0, 1, 2], [1, 1, 1])


class Settling(unittest.TestCase):
    def step(self, tau, t_step=0.3e-9, up=True):
        t = np.linspace(0, 6e-9, 1201)
        y0, y1 = (12e-6, 12.05e-6) if up else (12.05e-6, 12e-6)
        y = np.where(t < t_step, y0, y1 + (y0 - y1) * np.exp(-(t - t_step) / tau))
        return t, y

    def test_tau_known(self):
        for tau in (300e-12, 600e-12):
            t, y = self.step(tau)
            self.assertAlmostEqual(mb.tau_first_order(t, y, 0.3e-9), tau, delta=0.02 * tau)

    def test_tau_falling(self):
        t, y = self.step(400e-12, up=False)
        self.assertAlmostEqual(mb.tau_first_order(t, y, 0.3e-9), 400e-12, delta=8e-12)

    def test_tau_garbled(self):
        t, y = self.step(400e-12)
        with self.assertRaises(ValueError):
            mb.tau_first_order(t, np.full(len(t), 1e-5), 0.3e-9)
        y[50] = float("nan")
        with self.assertRaises(ValueError):
            mb.tau_first_order(t, y, 0.3e-9)
        with self.assertRaises(ValueError):
            mb.tau_first_order([], [], 0.0)


class Transfer(unittest.TestCase):
    def test_lockin_known(self):
        fm, fc = 8e6, 10e6
        t = np.arange(6000) / 300e6
        h = first_order(fm, fc)
        a = 2.0 * np.sin(2 * math.pi * fm * t)
        b = 2.0 * abs(h) * np.sin(2 * math.pi * fm * t + np.angle(h)) + 33.0
        got = mb.transfer_complex(a, b, t, fm)
        self.assertAlmostEqual(abs(got), abs(h), delta=1e-3)
        self.assertAlmostEqual(np.angle(got), np.angle(h), delta=1e-3)   # lag, not lead
        self.assertAlmostEqual(mb.transfer_db(a, b, t, fm), 20 * math.log10(abs(h)), delta=0.01)

    def test_lockin_garbled(self):
        t = np.arange(100) / 300e6
        with self.assertRaises(ValueError):
            mb.transfer_complex(np.zeros(100), np.zeros(100), t, 8e6)     # no input modulation
        with self.assertRaises(ValueError):
            mb.transfer_complex(np.ones(10), np.ones(9), t[:10], 8e6)
        with self.assertRaises(ValueError):
            mb.transfer_complex(np.ones(100), np.ones(100), t, 1e3)       # shorter than a period

    def test_bandwidth_known(self):
        f = [0.5e6, 1e6, 2e6, 4e6, 8e6, 16e6, 32e6, 64e6]
        for fc in (10e6, 20e6):
            h = [20 * math.log10(abs(first_order(x, fc))) for x in f]
            # octave spacing, linear in log f: within 6 %
            self.assertAlmostEqual(mb.bandwidth_3db(f, h) / fc, 1.0, delta=0.06)
            o = list(range(len(f)))[::-1]
            self.assertAlmostEqual(mb.bandwidth_3db([f[i] for i in o], [h[i] for i in o]) / fc, 1.0, delta=0.06)

    def test_bandwidth_peaking(self):
        # peaking above 0 dB before the fall: the crossing below the low-frequency level
        f = [1e6, 4e6, 8e6, 16e6, 32e6]
        h = [0.0, 1.0, 1.8, -1.0, -7.0]
        bw = mb.bandwidth_3db(f, h)
        self.assertTrue(16e6 < bw < 32e6)

    def test_bandwidth_garbled(self):
        with self.assertRaises(ValueError):
            mb.bandwidth_3db([1e6, 2e6], [0.0, -1.0])           # never below -3 dB
        with self.assertRaises(ValueError):
            mb.bandwidth_3db([1e6, 2e6], [0.0, float("nan")])
        with self.assertRaises(ValueError):
            mb.bandwidth_3db([], [])
        with self.assertRaises(ValueError):
            mb.bandwidth_3db([1e6], [0.0])

    def test_edge_log(self):
        fm, fc, ncyc, T = 4e6, 10e6, 900, 1e6 / 300.0
        h = first_order(fm, fc)
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "edges.txt")
            with open(p, "w") as f:
                f.write("f %.1f %d\n" % (fm, ncyc))
                for k in range(ncyc + 201):
                    tn = 1e6 + k * T
                    phi = 2.0 * math.sin(2 * math.pi * fm * tn * 1e-12)
                    po = 2.0 * abs(h) * math.sin(2 * math.pi * fm * tn * 1e-12 + np.angle(h))
                    f.write("r %.4f %.4f\n" % (tn + phi, tn))
                    if k < ncyc + 200:
                        f.write("d %.4f\n" % (tn + 35.0 + po))
                f.write("e\n")
            segs = mb.edge_segments(p)
            self.assertEqual(len(segs), 1)
            got = mb.transfer_from_edges(segs[0])
            self.assertAlmostEqual(abs(got), abs(h), delta=2e-3)
            # div edges missing: fails
            segs[0][3] = segs[0][3][:10]
            with self.assertRaises(ValueError):
                mb.transfer_from_edges(segs[0])
            with open(p, "a") as f:
                f.write("x garbled\n")
            with self.assertRaises(ValueError):
                mb.edge_segments(p)


class ColdStart(unittest.TestCase):
    def test_worst_both_orders(self):
        a = {n: 1.0 + 0.01 * n for n in range(8, 16)}
        a[11] = 2.5
        self.assertEqual(mb.cold_start_time(a, list(range(8, 16))), (2.5, 11))
        self.assertEqual(mb.cold_start_time(a, list(range(15, 7, -1))), (2.5, 11))
        b = dict(a)
        b[11], b[8] = 1.0, 2.5
        self.assertEqual(mb.cold_start_time(b, list(range(8, 16))), (2.5, 8))

    def test_missing(self):
        a = {n: 1.0 for n in range(8, 15)}
        with self.assertRaises(ValueError):
            mb.cold_start_time(a, list(range(8, 16)))
        a[15] = float("nan")
        with self.assertRaises(ValueError):
            mb.cold_start_time(a, list(range(8, 16)))
        a[15] = None
        with self.assertRaises(ValueError):
            mb.cold_start_time(a, list(range(8, 16)))
        with self.assertRaises(ValueError):
            mb.cold_start_time({}, [8])


class RetainWindow(unittest.TestCase):
    def test_known(self):
        lo, hi = mb.retain_window({"outbuf_rise_ps": 34.2, "ring_duty": 0.5})
        self.assertAlmostEqual(lo, 35.2, delta=1e-9)
        self.assertAlmostEqual(hi, 1e3 / 9.0 - 1.0, delta=1e-9)      # fb falls half a 4.5 GHz period on

    def test_garbled(self):
        with self.assertRaises(KeyError):
            mb.retain_window({"outbuf_rise_ps": 30.0})
        for P in ({"outbuf_rise_ps": 30.0, "ring_duty": 0.1}, {"outbuf_rise_ps": float("nan"), "ring_duty": 0.5},
                  {"outbuf_rise_ps": -5.0, "ring_duty": 0.5}):
            with self.assertRaises(ValueError):
                mb.retain_window(P)


class AcqSummary(unittest.TestCase):
    RUNS = [(8, 3, 100.0, 27), (8, 3, -100.0, 31), (15, 12, -130.0, 45), (15, 12, 130.0, 30)]

    def test_known_both_orders(self):
        for runs in (self.RUNS, self.RUNS[::-1]):
            a = mb.acq_summary(runs)
            self.assertEqual(a["acq_runs"], 4)
            self.assertEqual(a["acq_late_runs"], 2)            # 30 is in time, 31 is late
            self.assertEqual(a["acq_worst_cycle"], 45)
            self.assertEqual(a["acq_div_early_late_runs"], 2)
            self.assertEqual(a["acq_div_late_late_runs"], 0)

    def test_garbled(self):
        for runs in ([], [(8, 3, 100.0)], [(8, 3, float("nan"), 20)], [(8, 3, 100.0, -1)], [(8, 3, 0.0, 20)]):
            with self.assertRaises(ValueError):
                mb.acq_summary(runs)


class ModelF(unittest.TestCase):
    def params(self):
        P = {"ring_npts": 3, "ring_i0_ua": 10.0, "ring_f0_ghz": 2.0, "ring_i1_ua": 20.0, "ring_f1_ghz": 3.5,
             "ring_i2_ua": 40.0, "ring_f2_ghz": 6.0, "ring_k": 0.7}
        for r in range(4):
            P["band_r%d_base_ua" % r] = 10.0 + r
            for i in range(8):
                P["band_r%d_b%d_ua" % (r, i)] = 0.1 * (1 << i)
        for k in range(16):
            P["therm_c%d_pct" % k] = 0.1 * k
        return P

    def test_points_and_slope(self):
        P = self.params()
        self.assertAlmostEqual(mb.model_f(P, (0, 0, 0)), 2.0e9, delta=1)
        i = (10.0 + 0.1 * 100) * 1.0                    # band 100 = bits 2, 5, 6: 0.4 + 3.2 + 6.4
        self.assertAlmostEqual(mb.model_f(P, (0, 100, 0)), 3.5e9, delta=1)
        f8 = mb.model_f(P, (0, 100, 10))               # +1 % of ictrl, slope ln(6/3.5)/ln 2
        s = math.log(6 / 3.5) / math.log(2)
        self.assertAlmostEqual(f8 / 3.5e9, 1.01 ** s, delta=1e-9)
        self.assertGreater(mb.model_f(P, (3, 0, 0)), mb.model_f(P, (0, 0, 0)))



class NoiseParams(unittest.TestCase):
    def spectra(self):
        f = np.logspace(4, math.log10(1.5e8), 61)
        return f, np.full(f.shape, 4e-15), np.full(f.shape, 2.6e-13) * (1 + 1e9 / f ** 2)

    def test_known(self):
        f, ring, dacs = self.spectra()
        p = mb.noise_params(f, ring, dacs, {"refbuf": 30.0, "bbpd": 40.0, "divider": 600.0}, 2.4e9)
        s_y = 4e-15 + 2.6e-13 * (1 + 1e9 / 1e14)       # at 10 MHz
        self.assertAlmostEqual(p["all"]["ring_rj_ps"], 1e12 * math.sqrt(s_y / 2.4e9 / 2), delta=1e-6)
        self.assertAlmostEqual(p["nodacs"]["ring_rj_ps"], 1e12 * math.sqrt(4e-15 / 2.4e9 / 2), delta=1e-6)
        self.assertAlmostEqual(p["all"]["ring_rj_ghz"], 2.4)
        self.assertAlmostEqual(p["all"]["ref_rj_ps"], 0.05)
        self.assertAlmostEqual(p["all"]["div_rj_ps"], 0.6)

    def test_garbled(self):
        f, ring, dacs = self.spectra()
        edge = {"refbuf": 30.0, "bbpd": 40.0, "divider": 600.0}
        with self.assertRaises(ValueError):
            mb.noise_params(f[:-1], ring, dacs, edge, 2.4e9)
        with self.assertRaises(ValueError):
            mb.noise_params(f, ring * np.nan, dacs, edge, 2.4e9)
        with self.assertRaises(ValueError):
            mb.noise_params(f, -ring, dacs, edge, 2.4e9)
        with self.assertRaises(ValueError):
            mb.noise_params(f[f < 5e6], ring[f < 5e6], dacs[f < 5e6], edge, 2.4e9)
        with self.assertRaises(ValueError):
            mb.noise_params(f, ring, dacs, dict(edge, divider=float("nan")), 2.4e9)
        with self.assertRaises(KeyError):
            mb.noise_params(f, ring, dacs, {"refbuf": 30.0}, 2.4e9)


class FakeRun:
    def __init__(self, run, vdd):
        self.run, self.vdd = run, vdd

    def fail(self, msg):
        raise ValueError(msg)

    wave = mb.Run.wave


def synthetic_ring(path, spurious=False, im=55e-6, hold=0.5e-9, T=400e-12):
    """ring.txt of a held start released at hold + 22.5 ps: fb a cosine from 0 after the release,
    fbx 40 ps after fb, clko the inverse of fbx 10 ps later, clk_out 35 ps after clko; with
    spurious, a clko pulse low from 0.1 ns (the uic start) whose rise clk_out follows 120 ps later."""
    t = np.arange(0, 6e-9, 1e-12)
    ts = hold + 50e-12

    def osc(x, t0, per):
        return np.where(x > t0, 0.35 - 0.35 * np.cos(2 * math.pi * (x - t0) / per), 0.0)
    fb = osc(t, ts, T)
    fbx = osc(t - 40e-12, ts, T)
    clko = 0.7 - osc(t - 50e-12, ts, T)
    clk = 0.7 - osc(t - 85e-12, ts, T)
    if spurious:
        clko = np.where((t > 0.1e-9) & (t < 0.15e-9), 0.0, clko)
        clk = np.where((t > 0.135e-9) & (t < 0.27e-9), 0.0, clk)
    div = osc(t, ts + 150e-12, 8 * T)
    a = np.column_stack([t, fb, div, clk, fbx, clko, np.full(t.shape, im)])
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, a)


class RingFigures(unittest.TestCase):
    def figures(self, **kw):
        iop = kw.pop("iop", 55e-6)
        with tempfile.TemporaryDirectory() as d:
            synthetic_ring(os.path.join(d, "r", "ring.txt"), **kw)
            return mb.ring_figures(FakeRun(d, 0.7), "r", "", hold=0.5e-9, iop=iop)

    def test_known(self):
        out = self.figures()
        self.assertAlmostEqual(out["f"], 2.5e9, delta=2.5e9 * 1e-6)
        self.assertAlmostEqual(out["obuf_rise_ps"], 37.5, delta=0.05)    # (40 + 35) / 2
        self.assertAlmostEqual(out["obuf_fall_ps"], 37.5, delta=0.05)
        self.assertAlmostEqual(out["clk_rise_ps"], 85.0, delta=0.05)     # from fb's fall
        self.assertAlmostEqual(out["duty"], 0.5, delta=1e-3)
        self.assertAlmostEqual(out["ictrl_ua"], 55.0)

    def test_edges_before_release_left_out(self):
        a, b = self.figures(), self.figures(spurious=True)
        for k in ("obuf_rise_ps", "obuf_fall_ps", "clk_rise_ps", "clk_fall_ps"):
            self.assertAlmostEqual(a[k], b[k], delta=1e-6, msg=k)

    def test_ictrl_not_at_its_operating_point_fails(self):
        with self.assertRaises(ValueError):
            self.figures(iop=56e-6)
        with self.assertRaises(ValueError):
            self.figures(im=54.99e-6)

    def test_too_few_edges_fails(self):
        with tempfile.TemporaryDirectory() as d:
            synthetic_ring(os.path.join(d, "r", "ring.txt"), T=2e-9)
            with self.assertRaises(ValueError):
                mb.ring_figures(FakeRun(d, 0.7), "r", "", hold=0.5e-9, iop=55e-6)


class Pins(unittest.TestCase):
    LOG = ("v(x) = 1.0\nictrl_dc 5.5E-05\nfb = 2.9e-08\nxosc.ictrl_n = 3.1e-01\n"
           "n.xosc.xfbb.nn1#di = 4.0e-15\nvim#branch = -5.5e-05\n")

    def test_known(self):
        p = mb.pin_text(self.LOG)
        lines = p.splitlines()
        self.assertTrue(lines[0].startswith("Vpin pinon 0 pwl(0 1 200p"))
        self.assertEqual(len(lines), 3)                 # fb and xosc.ictrl_n: not the '#' names, nor before ictrl_dc
        self.assertIn("Bpin1 xosc.ictrl_n 0 i=0.01*v(pinon)*(v(xosc.ictrl_n)-(3.1e-01))", lines)
        self.assertIn("(v(fb)-(2.9e-08))", lines[1])

    def test_missing(self):
        self.assertIsNone(mb.pin_text(""))
        self.assertIsNone(mb.pin_text("Error: the operating point could not be simulated\n"))
        self.assertIsNone(mb.pin_text("ictrl_dc 5.5E-05\n"))


_gspec = importlib.util.spec_from_file_location("params_generate", os.path.join(ROOT, "model", "params", "generate.py"))
gen = importlib.util.module_from_spec(_gspec)
_gspec.loader.exec_module(gen)


class Generator(unittest.TestCase):
    def write(self, d, text):
        p = os.path.join(d, "params.txt")
        with open(p, "w") as f:
            f.write(text)
        return p

    def test_required_expanded(self):
        names = gen.required(8)
        for nm in ("vdd_v", "band_r3_b7_ua", "band_r0_base_ua", "therm_c15_pct", "ring_i7_ua", "ring_f0_ghz",
                   "ring_retain_pct1", "div_low_cycles", "rc_c255_pct"):
            self.assertIn(nm, names)
        for nm in ("ring_i8_ua", "ring_rj_ps", "ref_rj_ps", "div_rj_ps", "band_r4_base_ua", "therm_c16_pct"):
            self.assertNotIn(nm, names)
        self.assertFalse([n for n in names if "<" in n])
        self.assertEqual(len(gen.required(2)), len(names) - 12)

    def test_read_known(self):
        with tempfile.TemporaryDirectory() as d:
            p = self.write(d, "# saatick model parameters, tt: generated by benches/model.py (corner tt)\n"
                              "ring_k 0.66\nring_npts 8\n")
            lines, vals = gen.read_params(p, "tt")
            self.assertEqual(vals, {"ring_k": 0.66, "ring_npts": 8.0})
            self.assertEqual(lines[1:], ["ring_k 0.66", "ring_npts 8"])

    def test_read_refuses(self):
        head = "# saatick model parameters, tt: generated by benches/model.py (corner tt)\n"
        bad = [head.replace("tt", "ss_hot"),                    # another corner's file
               "# saatick model parameters, tt: written from measured figures\nring_k 0.66\n",
               head + "ring_k\n", head + "ring_k 0.66 ps\n", head + "ring_k nan-ish\n", head + "Ring_k 1\n", ""]
        with tempfile.TemporaryDirectory() as d:
            for text in bad:
                p = self.write(d, text)
                with self.assertRaises(SystemExit, msg=text):
                    gen.read_params(p, "tt")

    def test_cells_of_a_copy(self):
        import shutil
        import subprocess
        with tempfile.TemporaryDirectory() as d:
            repo, tree = os.path.join(d, "repo"), os.path.join(d, "tree")
            os.makedirs(os.path.join(repo, "cells"))
            with open(os.path.join(repo, "cells", "ring.sp"), "w") as f:
                f.write(".subckt ring a b\n.ends\n")
            g = ["git", "-C", repo, "-c", "user.name=t", "-c", "user.email=t@t"]
            for c in (["init", "-q"], ["add", "cells"], ["commit", "-q", "-m", "cells"]):
                subprocess.run(g + c, check=True, capture_output=True)
            shutil.copytree(repo, tree, ignore=shutil.ignore_patterns(".git"))
            old = gen.ROOT
            try:
                gen.ROOT = tree
                head, last = gen.cells_commit(repo)
                self.assertEqual(head, last)
                self.assertEqual(len(head), 7)
                with open(os.path.join(tree, "cells", "extra.sp"), "w") as f:
                    f.write("* not committed\n")
                with self.assertRaises(SystemExit):
                    gen.cells_commit(repo)
                os.remove(os.path.join(tree, "cells", "extra.sp"))
                with open(os.path.join(tree, "cells", "ring.sp"), "a") as f:
                    f.write("* edited\n")
                with self.assertRaises(SystemExit):
                    gen.cells_commit(repo)
            finally:
                gen.ROOT = old

    def test_committed_files_generated(self):
        for c in gen.CORNERS:
            p = os.path.join(ROOT, "model", "params", c + ".txt")
            with open(p) as f:
                lines = f.read().splitlines()
            self.assertTrue(lines[0].startswith("# saatick model parameters, %s: generated, do not edit by hand: "
                                                "`python3 model/params/generate.py %s`" % (c, c)), p)
            self.assertRegex(lines[0], r"of the cells of commit [0-9a-f]{7} ", p)
            vals = {}
            for ln in lines[1:]:
                k, v = ln.split()
                vals[k] = float(v)
            miss = [n for n in gen.required(int(vals["ring_npts"])) if n not in vals]
            self.assertEqual(miss, [], p)


if __name__ == "__main__":
    unittest.main()
