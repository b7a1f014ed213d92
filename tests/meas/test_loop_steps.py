import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def run_json(d, tmax, landing, locked=True, rc=128.0, lc=25, band=188):
    integ = [landing + 3.0] * 54 + [landing - 0.02, landing + 0.02] * 5
    lock = [False] * 25 + [True] * 39
    if not locked:
        lock[-2] = False
        lc = 64
    p = os.path.join(d, "%gps.json" % tmax)
    with open(p, "w") as f:
        json.dump({"tmax_ps": tmax, "integral": integ, "lock": lock, "tracking": [True] * 64,
                   "rc": [rc] * 64, "figures": {"lock_cycle": lc},
                   "preset": {"rng": 1, "band": band, "therm": 7.5, "landing": landing}}, f)
    return p


def steps(paths):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop.py"), "--steps"] + paths,
                       capture_output=True, text=True)
    return r.returncode, r.stdout


class LockStep(unittest.TestCase):
    def test_within_and_beyond_a_tenth(self):
        d = tempfile.mkdtemp()
        rc, out = steps([run_json(d, 4, 7.05), run_json(d, 2, 7.00), run_json(d, 1, 6.98)])
        self.assertEqual(rc, 0, out)
        self.assertIn("+0.070 units against 1.00 ps", out)
        rc, out = steps([run_json(d, 1, 6.98), run_json(d, 2, 7.00), run_json(d, 4, 7.10)])
        self.assertEqual(rc, 1, out)
        self.assertIn("+0.120 units against 1.00 ps", out)
        rc, out = steps([run_json(d, 4, 6.86), run_json(d, 1, 6.98)])
        self.assertEqual(rc, 1, out)

    def test_unlocked_missing_or_recentred_fails(self):
        d = tempfile.mkdtemp()
        rc, out = steps([run_json(d, 4, 7.0, locked=False), run_json(d, 2, 7.0)])
        self.assertEqual(rc, 1, out)
        rc, out = steps([run_json(d, 4, 7.0), os.path.join(d, "none.json")])
        self.assertEqual(rc, 1, out)
        rc, out = steps([run_json(d, 4, 7.0, rc=129.0), run_json(d, 2, 7.0)])
        self.assertEqual(rc, 1, out)
        rc, out = steps([run_json(d, 4, 7.0)])
        self.assertEqual(rc, 1, out)
        rc, out = steps([run_json(d, 4, 7.0, band=187), run_json(d, 2, 7.0)])
        self.assertEqual(rc, 1, out)
        self.assertIn("other codes", out)


if __name__ == "__main__":
    unittest.main()
