import os
import tempfile
import unittest

import numpy as np

import loopmeas as lm
import transloop as tl

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def write(d, name, text):
    p = os.path.join(d, name)
    with open(p, "w") as f:
        f.write(text)
    return p


class Ports(unittest.TestCase):
    def test_with_and_without_rc(self):
        d = tempfile.mkdtemp()
        base = (".subckt saatick vdd vss ref_in clk_out\n+ rng1 rng0 band7\n+ therm0 prop_s prop_l\n%s"
                "+ ring_rst div fb\n* body\nXa a b c\n.ends saatick\n")
        p = tl.saatick_ports(write(d, "a.sp", base % ""))
        self.assertEqual(p, ["ref_in", "clk_out", "rng1", "rng0", "band7", "therm0", "prop_s", "prop_l",
                             "ring_rst", "div", "fb"])
        p = tl.saatick_ports(write(d, "b.sp", base % "+ rc7 rc6 rc0\n"))
        self.assertEqual(p[8:11], ["rc7", "rc6", "rc0"])
        self.assertEqual(p[-1], "fb")

    def test_missing_or_wrong_fails(self):
        d = tempfile.mkdtemp()
        with self.assertRaises(tl.SimError):
            tl.saatick_ports(write(d, "c.sp", ".subckt other vdd vss a\n.ends\n"))
        with self.assertRaisesRegex(tl.SimError, "vdd vss"):
            tl.saatick_ports(write(d, "d.sp", ".subckt saatick vss vdd a\n.ends\n"))

    def test_the_project_top_and_wrapper_fit_the_pin_map(self):
        ports = tl.saatick_ports(os.path.join(ROOT, "cells", "saatick.sp"))
        for p in ("ref_in", "clk_out", "ref_clk", "bb", "div", "fb", "clk_retain", "ring_rst", "div_rst"):
            self.assertIn(p, ports)
        w = tl.wrapper_widths(os.path.join(ROOT, "rtl", "saatick_cosim.sv"))
        self.assertEqual((w["din"], w["dout_a"], w["dout_b"]), (len(tl.DIN), len(tl.DOUT_A), len(tl.DOUT_B)))
        # every code the logic drives is a port of the top, or an observation the deck names
        for p in tl.DOUT_A + tl.DOUT_B:
            self.assertTrue(p in ports or p.startswith(("l_", "state", "lock", "gear", "integ", "rc")), p)


class Reference(unittest.TestCase):
    def crossings_of(self, edges, vdd=0.7):
        line = tl.ref_pwl(edges, vdd)
        body = line[line.index("(") + 1:line.rindex(")")].split()
        pts = np.array([float(x) for x in body]).reshape(-1, 2)
        return lm.crossings(pts[:, 0], pts[:, 1], vdd / 2), lm.crossings(pts[:, 0], pts[:, 1], vdd / 2, False)

    def test_pwl_edges(self):
        e = tl.REF_DELAY + np.arange(6) * tl.T_REF
        up, dn = self.crossings_of(e)
        np.testing.assert_allclose(up, e + tl.REF_EDGE / 2, atol=1e-16)
        np.testing.assert_allclose(dn, e + tl.T_REF / 2 + tl.REF_EDGE / 2, atol=1e-16)

    def test_phase_and_frequency_steps(self):
        x = tl.TransLoop.__new__(tl.TransLoop)
        e0 = x.ref_edges(20)
        np.testing.assert_allclose(np.diff(e0), tl.T_REF, rtol=1e-12)
        e = x.ref_edges(20, (12, "phase", 30e-12))
        np.testing.assert_allclose(e[:12], e0[:12], atol=1e-18)
        np.testing.assert_allclose(e[12:] - e0[12:], 30e-12, atol=1e-18)
        e = x.ref_edges(20, (12, "freq", 1e-3))
        np.testing.assert_allclose(e[:13], e0[:13], atol=1e-18)
        np.testing.assert_allclose(np.diff(e[12:]), tl.T_REF / 1.001, rtol=1e-12)
        up, _ = self.crossings_of(e)
        np.testing.assert_allclose(up, e + tl.REF_EDGE / 2, atol=1e-16)
        with self.assertRaises(tl.SimError):
            x.ref_edges(20, (12, "amplitude", 1.0))

    def test_preroll_edges(self):
        x = tl.TransLoop.__new__(tl.TransLoop)
        e0 = x.ref_edges(30)
        e = x.ref_edges(30, pre=True)
        k = tl.EDGE_CODES
        self.assertAlmostEqual(e[0], tl.REF_DELAY, delta=1e-18)
        self.assertAlmostEqual(e[k], tl.T_CODES, delta=1e-18)
        np.testing.assert_allclose(np.diff(e[:k + 1]), (tl.T_CODES - tl.REF_DELAY) / k, rtol=1e-12)
        # from the codes' edge on, the reference of the run without the pre-roll, moved earlier
        np.testing.assert_allclose(e[k:] - e[k], e0[k:] - e0[k], atol=1e-18)
        self.assertLess(e[k], e0[k])
        # a step lands on the same edge, after the pre-roll
        s = x.ref_edges(30, (12, "phase", 30e-12), pre=True)
        np.testing.assert_allclose(s[:12], e[:12], atol=1e-18)
        np.testing.assert_allclose(s[12:] - e[12:], 30e-12, atol=1e-18)
        s = x.ref_edges(30, (12, "freq", 1e-3), pre=True)
        np.testing.assert_allclose(s[:13], e[:13], atol=1e-18)
        np.testing.assert_allclose(np.diff(s[12:]), tl.T_REF / 1.001, rtol=1e-12)
        up, _ = self.crossings_of(e)
        np.testing.assert_allclose(up, e + tl.REF_EDGE / 2, atol=1e-16)


class Schedule(unittest.TestCase):
    def test_cycle0_and_release(self):
        x = tl.TransLoop.__new__(tl.TransLoop)
        x.ref_lag = 52e-12
        e = x.ref_edges(40, pre=True)
        for lat in (150e-12, 400e-12, 900e-12, 8e-9):
            j, g = x.schedule(lat)
            self.assertEqual(j - g, tl.GO_LEAD)
            self.assertGreaterEqual(g, tl.GO_FIRST)
            self.assertGreaterEqual(j, tl.CYCLE0_MIN)
            t_rel = e[j] + x.ref_lag + tl.PHASE0 - lat
            self.assertGreaterEqual(t_rel, e[tl.EDGE_CODES] + tl.DAC_SETTLE)
            # div's first rising edge, lat after the release, lands 100 ps after ref_clk's edge j
            self.assertAlmostEqual((t_rel + lat) - (e[j] + x.ref_lag), 100e-12, delta=1e-18)
            # the edges from the codes' edge to cycle 0 are T_REF apart, as without the pre-roll
            np.testing.assert_allclose(np.diff(e[tl.EDGE_CODES:j + 1]), tl.T_REF, rtol=1e-12)
        self.assertEqual(x.schedule(8e-9)[0], tl.CYCLE0_MIN + 1)

    def test_controls_clear_of_reference_corners(self):
        x = tl.TransLoop.__new__(tl.TransLoop)
        e = x.ref_edges(40, pre=True)
        line = tl.ref_pwl(e, 0.7)
        body = line[line.index("(") + 1:line.rindex(")")].split()
        corners = np.array([float(v) for v in body[0::2]])
        for g in (6, 7, 9):
            t_rstn, t_go = x.control_times(e, g)
            self.assertTrue(e[0] < t_rstn < e[1])
            self.assertTrue(e[g - 1] < t_go < e[g])
            for t in (t_rstn, t_rstn + 10e-12, t_go, t_go + 10e-12):
                self.assertGreater(np.abs(corners - t).min(), 100e-12)


class Solver(unittest.TestCase):
    def test_every_corner_takes_the_sparse_solver(self):
        for c in ("tt", "ss_hot", "ff_hot", "ss_cold", "ff_cold"):
            self.assertEqual(tl.solver_for(c), "", c)

    def test_both_decks_take_the_solver(self):
        for deck in ("loop.sp", "latency.sp"):
            with open(os.path.join(ROOT, "benches", "loop", deck)) as f:
                self.assertIn("@SOLVER@", f.read(), deck)


class Render(unittest.TestCase):
    def test_unfilled_placeholder_fails(self):
        x = tl.TransLoop.__new__(tl.TransLoop)
        d = tempfile.mkdtemp()
        x.decks = d
        x.header, x.netlist, x.kit, x.parents, x.ports = "h", "n", "k", ["p"], ["a", "b"]
        x.solver = "klu"
        write(d, "t.sp", "* t\n.include @HEADER@\n.option method=trap @SOLVER@\nX1 @IP_PORTS@ top\nV1 a 0 @T_REL@\n")
        self.assertIn("X1 a b top", x.render("t.sp", T_REL=1e-9))
        self.assertIn(".option method=trap klu\n", x.render("t.sp", T_REL=1e-9))
        with self.assertRaisesRegex(tl.SimError, "T_REL"):
            x.render("t.sp")


if __name__ == "__main__":
    unittest.main()
