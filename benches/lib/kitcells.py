#!/usr/bin/env python3
"""Extract kit standard cells (with the parasitic subcircuits they call) from the ASAP7 netlist.

usage: kitcells.py OUT.sp CELL [CELL ...]

Writes a run-time copy into a bench's run folder; nothing of the kit goes into the repository.
Every kit cell that the project's own cells (cells/*.sp) instantiate is added to those named.
The kit's device names start with M; OSDI devices in ngspice need names that start with N, so
they are renamed here, and the kit's W= (which BSIM-CMG does not take; nfin sets the width) dropped.
"""
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/netlist/asap7sc7p5t_28_R.sp")
CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells")


def used_by_cells(folder):
    """Kit cells instantiated in the project's cells (the last word of an X line)."""
    names = set()
    for f in sorted(os.listdir(folder)):
        if f.endswith(".sp"):
            with open(os.path.join(folder, f)) as fh:
                for line in fh:
                    words = line.split(";")[0].split()
                    if words and words[0][:1] in "Xx" and words[-1].endswith("_ASAP7_75t_R"):
                        names.add(words[-1])
    return sorted(names)


def read_subckts(path):
    subs, cur, name = {}, None, None
    with open(path) as f:
        for line in f:
            low = line.lower()
            if low.startswith(".subckt"):
                name = line.split()[1]
                cur = [line]
            elif cur is not None:
                cur.append(line)
                if low.startswith(".ends"):
                    subs[name] = cur
                    cur, name = None, None
    return subs


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: kitcells.py OUT.sp CELL [CELL ...]")
    subs = read_subckts(KIT)
    want, done, order = list(sys.argv[2:]) + used_by_cells(CELLS), set(), []
    while want:
        c = want.pop()
        if c in done:
            continue
        if c not in subs:
            sys.exit(f"kitcells: {c} is not in {KIT}")
        done.add(c)
        order.append(c)
        text = "".join(subs[c]).replace("\n+", " ")
        for line in text.splitlines():
            if line[:1].lower() == "x":
                want.append(line.split()[-1])
    with open(sys.argv[1], "w") as out:
        out.write(f"* kit cells extracted at run time from {KIT} by benches/lib/kitcells.py\n")
        for c in reversed(order):
            for line in subs[c]:
                if re.match(r"^[Mm]\S*\s", line):
                    # BSIM-CMG has no W (its width is nfin); the kit's W= is dropped
                    line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
                out.write(line)


if __name__ == "__main__":
    main()
