#!/usr/bin/env python3
"""Runs the measurement tests (tests/meas/test_*.py, unittest) and ends with 'N passed, N failed'."""
import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
sys.path[:0] = [os.path.join(root, "benches", "lib"), os.path.join(root, "benches"), os.path.join(root, "model")]
suite = unittest.defaultTestLoader.discover(os.path.join(here, "meas"), pattern="test_*.py", top_level_dir=os.path.join(here, "meas"))
total = suite.countTestCases()
res = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
bad = len(res.failures) + len(res.errors) + len(res.unexpectedSuccesses)
if total == 0:
    print("measurement tests: none found in tests/meas")
    print("0 passed, 1 failed")
    sys.exit(1)
print("%d passed, %d failed" % (total - bad, bad))
sys.exit(1 if bad else 0)
