"""What every command bench of saatick takes from `signoff`: its environment, and how it fails.

signoff runs a command bench from the project's root with SIGNOFF_HEADER (models, temperature,
.param vdd rscale cscale cwire cwire_osc), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run
folder), SIGNOFF_CORNER and SIGNOFF_VDD set. A bench that cannot run fails with the reason.
"""
import os
import subprocess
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

    def spiceinit(self):
        """The run folder and its .spiceinit: one thread, the kit's BSIM-CMG through OSDI."""
        os.makedirs(self.run, exist_ok=True)
        with open(os.path.join(self.run, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n"
                    % os.environ.get("PDK_ROOT", "/opt/pdk"))

    def deck(self, template, name, subs):
        """The deck benches/TEMPLATE with each @KEY@ of subs replaced, written as NAME.sp in the run folder."""
        with open(os.path.join(self.root, "benches", template)) as f:
            text = f.read()
        for k, v in subs.items():
            text = text.replace("@%s@" % k, v)
        with open(os.path.join(self.run, name + ".sp"), "w") as f:
            f.write(text)

    def ngspice(self, name):
        """ngspice -b NAME.sp in the run folder; fails on a non-zero exit or a run that stopped."""
        with open(os.path.join(self.run, name + ".log"), "w") as log:
            p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.run, stdout=log, stderr=subprocess.STDOUT)
        with open(os.path.join(self.run, name + ".log")) as f:
            text = f.read()
        if p.returncode != 0:
            self.fail("ngspice exited %d (%s.log)" % (p.returncode, name))
        for bad in ("Timestep too small", "simulation(s) aborted", "Error", "error:"):
            if bad in text:
                self.fail("%s.log says '%s'" % (name, bad))
