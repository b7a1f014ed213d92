"""What every command bench of saatick takes from `signoff`: its environment, and how it fails.

signoff runs a command bench from the project's root with SIGNOFF_HEADER (models, temperature,
.param vdd rscale cscale cwire cwire_osc), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run
folder), SIGNOFF_CORNER and SIGNOFF_VDD set. A bench that cannot run fails with the reason.
"""
import os
import sys


class Bench:
    def __init__(self, name):
        self.name = name
        self.root = os.getcwd()
        self.header = os.path.abspath(self.env("SIGNOFF_HEADER"))
        self.netlist = os.path.abspath(self.env("SIGNOFF_NETLIST"))
        self.run = os.path.abspath(self.env("SIGNOFF_DIR"))
        self.corner = self.env("SIGNOFF_CORNER")
        try:
            self.vdd = float(self.env("SIGNOFF_VDD"))
        except ValueError:
            self.fail("SIGNOFF_VDD=%r is not a number" % os.environ.get("SIGNOFF_VDD"))

    def fail(self, msg):
        print("# FAIL: %s" % msg)
        print("%s: FAIL: %s" % (self.name, msg), file=sys.stderr)
        sys.exit(1)

    def env(self, name):
        v = os.environ.get(name)
        if not v:
            self.fail("environment variable %s is not set" % name)
        return v
