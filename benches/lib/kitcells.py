#!/usr/bin/env python3
"""Extract kit standard cells (with the parasitic subcircuits they call) from the ASAP7 netlist.

usage: kitcells.py [--full] OUT.sp CELL [CELL ...]

Writes a run-time copy into a bench's run folder; nothing of the kit goes into the repository.
Every kit cell that the project's own cells (cells/*.sp) instantiate is added to those named.
The kit's device names start with M; OSDI devices in ngspice need names that start with N, so
they are renamed here, and the kit's W= (which BSIM-CMG does not take; nfin sets the width) dropped.

Each cell is written flat with its parasitic resistors shorted and every device and capacitor kept
(--full writes the kit's netlist as it is). The resistors are 1e-5 to 39 ohm against sub-fF
capacitors, time constants far below 0.01 ps, but every one adds a node: the 40 code buffers of the
top doubled the loop deck's time an iteration with them.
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


def farads(value):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    v = value.lower()
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v)


def joined(lines):
    return "".join(lines).replace("\n+", " ").splitlines()


def reduced(name, subs):
    """The cell flat, its parasitic resistors shorted: devices and capacitors on merged nodes."""
    head = joined(subs[name])[0].split()
    ports = head[2:]
    devices, caps, res = [], [], []
    count = [0]

    def flatten(sub, nodes, prefix):
        lines = joined(subs[sub])
        formal = lines[0].split()[2:]
        local = dict(zip(formal, nodes))
        node = lambda n: local.get(n, prefix + n)
        for line in lines[1:]:
            words = line.split("$")[0].split()
            if not words or words[0].startswith((".", "*")):
                continue
            kind = words[0][0].lower()
            if kind == "m":
                params = [w for w in words[6:] if not w.lower().startswith("w=")]
                devices.append([prefix + words[0]] + [node(n) for n in words[1:5]] + [words[5]] + params)
            elif kind == "r":
                res.append((node(words[1]), node(words[2])))
            elif kind == "c":
                caps.append([node(words[1]), node(words[2]), words[3]])
            elif kind == "x":
                count[0] += 1
                flatten(words[-1], [node(n) for n in words[1:-1]], "i%d_" % count[0])

    flatten(name, ports, "")
    parent = {}

    def root(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for a, b in res:
        ra, rb = root(a), root(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            sys.exit("kitcells: %s shorts its ports %s and %s" % (name, ra, rb))
        if rb in ports:
            ra, rb = rb, ra
        parent[rb] = ra
    out = [" ".join(head) + "\n"]
    for d in devices:
        out.append("N%s %s\n" % (d[0].replace("%", "_"), " ".join([root(n) for n in d[1:5]] + d[5:])))
    total = {}
    for a, b, value in caps:
        a, b = sorted((root(a).lower(), root(b).lower()))
        if a != b:
            total[(a, b)] = total.get((a, b), 0.0) + farads(value)
    for k, ((a, b), c) in enumerate(sorted(total.items())):
        out.append("C%d %s %s %.6g\n" % (k, a, b, c))
    out.append(".ends %s\n" % name)
    return out


def main():
    args = sys.argv[1:]
    full = bool(args) and args[0] == "--full"
    if full:
        args = args[1:]
    if len(args) < 2:
        sys.exit("usage: kitcells.py [--full] OUT.sp CELL [CELL ...]")
    sys.argv = [sys.argv[0]] + args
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
        if not full:
            for c in [c for c in reversed(order) if c in sys.argv[2:] or c in used_by_cells(CELLS)]:
                out.writelines(reduced(c, subs))
            return
        for c in reversed(order):
            for line in subs[c]:
                if re.match(r"^[Mm]\S*\s", line):
                    # BSIM-CMG has no W (its width is nfin); the kit's W= is dropped
                    line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
                out.write(line)


if __name__ == "__main__":
    main()
