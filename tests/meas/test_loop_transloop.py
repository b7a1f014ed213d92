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


class Schedule(unittest.TestCase):
    def test_cycle0_and_release(self):
        x = tl.TransLoop.__new__(tl.TransLoop)
        x.ref_lag = 52e-12
        for lat in (150e-12, 400e-12, 900e-12):
            j, g = x.schedule(lat)
            self.assertEqual(j - g, tl.GO_LEAD)
            self.assertGreaterEqual(g, tl.GO_FIRST)
            self.assertGreaterEqual(j, tl.CYCLE0_MIN)
            t_rel = tl.REF_DELAY + j * tl.T_REF + x.ref_lag + tl.PHASE0 - lat
            self.assertGreaterEqual(t_rel, tl.REF_DELAY + tl.EDGE_CODES * tl.T_REF + tl.DAC_SETTLE)
            # div's first rising edge, lat after the release, lands 100 ps after ref_clk's edge j
            self.assertAlmostEqual((t_rel + lat) - (tl.REF_DELAY + j * tl.T_REF + x.ref_lag), 100e-12, delta=1e-18)


class Render(unittest.TestCase):
    def test_unfilled_placeholder_fails(self):
        x = tl.TransLoop.__new__(tl.TransLoop)
        d = tempfile.mkdtemp()
        x.decks = d
        x.header, x.netlist, x.kit, x.parents, x.ports = "h", "n", "k", ["p"], ["a", "b"]
        write(d, "t.sp", "* t\n.include @HEADER@\nX1 @IP_PORTS@ top\nV1 a 0 @T_REL@\n")
        self.assertIn("X1 a b top", x.render("t.sp", T_REL=1e-9))
        with self.assertRaisesRegex(tl.SimError, "T_REL"):
            x.render("t.sp")


if __name__ == "__main__":
    unittest.main()
