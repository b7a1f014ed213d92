import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "tuning"))
import gen_pkg  # noqa: E402

BANDS = [0, 64, 128, 192, 255]


def grid(step):
    # ictrl linear in band, each range worth `step` more codes than the one below
    return [10e-6 * (1 + (b + step * r) / 100.0) for r in range(4) for b in BANDS]


def run(corner, rows):
    return dict(corner=corner, band_plot=BANDS, band_grid_ictrl=grid(104),
                table={str(n): dict(zip(("rng", "band", "offset", "step", "k_s"), rows[n])) for n in range(8, 16)})


class RangeStep(unittest.TestCase):
    def test_known_step(self):
        for step in (90, 104, 120):
            tt = dict(band_plot=BANDS, band_grid_ictrl=grid(step))
            self.assertEqual(gen_pkg.range_step(tt)[0], step)


class Fit(unittest.TestCase):
    def data(self, k_hi, k_lo, ks_run=11):
        # D = 5 at tt (x = 150); slow corners 60 and 90 codes above, fast 40 and 30 below
        out = {}
        for c, dx in (("tt", 0), ("ss_cold", 90), ("ss_hot", 60), ("ff_cold", -40), ("ff_hot", -30)):
            dz = gen_pkg.dead(dx)
            d = 5.0 + dz * (k_hi if dz > 0 else k_lo) / 256.0
            out[c] = run(c, {n: (1, 46 + dx, d, 3.0, ks_run) for n in range(8, 16)})
        return out

    def test_slopes_both_orders(self):
        for k_hi, k_lo in ((17, 8), (8, 17)):
            t = gen_pkg.tables_at(self.data(k_hi, k_lo), 104)
            r = t["rows"][8]
            self.assertEqual((r["k_hi"], r["k_lo"]), (k_hi, k_lo))
            self.assertEqual(r["ks"], 11)
            self.assertEqual(r["doff"], 1280)
            self.assertEqual(r["x_tt"], 150)
            self.assertTrue(all(abs(v[2]) < 0.01 for v in r["resid"].values()))

    def test_ks_change_moves_the_codes(self):
        # runs made with k_s = 8: the new k_s (11) is 3 units up, one band code at 3 units a code
        t = gen_pkg.tables_at(self.data(17, 8, ks_run=8), 104)
        self.assertEqual(t["rows"][8]["x_tt"], 149)

    def test_range_step_from_the_corners(self):
        # the slow corners found their codes in the next range, whose step is worth 95 band codes
        out = {}
        for c, rng, band in (("tt", 1, 180), ("ss_cold", 2, 150), ("ss_hot", 2, 120), ("ff_cold", 1, 140),
                             ("ff_hot", 1, 120)):
            dz = gen_pkg.dead(95 * (rng - 1) + band - 180)
            d = 5.0 + dz * (12 if dz > 0 else 9) / 256.0
            out[c] = run(c, {n: (rng, band, d, 3.0, 11) for n in range(8, 16)})
        t = gen_pkg.tables(out)
        self.assertEqual(t["rng_step"], 95)
        self.assertLess(t["worst"], 0.01)

    def test_dead_zone(self):
        self.assertEqual([gen_pkg.dead(x) for x in (-5, -2, 0, 2, 3)], [-3, 0, 0, 0, 1])


class Load(unittest.TestCase):
    def test_missing_offset_fails(self):
        import json
        import tempfile
        d = tempfile.mkdtemp()
        for c in gen_pkg.CORNERS:
            os.makedirs(os.path.join(d, c, "spec", "tuning", c))
            rows = {n: (1, 100, 5.0, 3.0, 11) for n in range(8, 16)}
            js = run(c, rows)
            if c == "ss_hot":
                js["table"]["12"]["offset"] = None
            with open(os.path.join(d, c, "spec", "tuning", c, "tuning.json"), "w") as f:
                json.dump(js, f)
        with self.assertRaises(SystemExit):
            gen_pkg.load(d)


class Block(unittest.TestCase):
    def test_packing_n8_at_the_lsb(self):
        rows = {n: dict(ks=n - 4, doff=100 * n, x_tt=n, k_hi=1, k_lo=2) for n in range(8, 16)}
        text = gen_pkg.block(dict(rng_step=104, rows=rows, worst=0.1), "abc1234")
        self.assertIn("KS_TAB = 32'hBA98_7654;", text)
        self.assertIn("{12'd1500, 12'd1400", text)
        self.assertTrue(text.startswith(gen_pkg.BEGIN) and text.rstrip().endswith(gen_pkg.END.strip()))

    def test_value_too_wide_fails(self):
        with self.assertRaises(SystemExit):
            gen_pkg.hexpack([16] + [0] * 7, 4)


if __name__ == "__main__":
    unittest.main()
