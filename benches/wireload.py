#!/usr/bin/env python3
"""Writes doc/wireload.md, the doubled wire-load study, from the runs of `make wireload`.

usage: wireload.py RUNS OUT.md --commit HASH [--causes FILE]

RUNS holds nom/ and dbl/ (cwire_osc 0.15 fF and 0.3 fF), one `signoff sim` output a file:
BENCH_CORNER.txt, and loop_CORNER_N8.txt / loop_CORNER_N15.txt. Every row of the locked limits
gets one line a corner: the figure at nominal and at doubled loads and the move of its margin. A
row without a figure says why, in the run's own words. The runs are named by command, corner and
the commit whose cells and benches they ran.
"""
import argparse
import glob
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
VALUE = re.compile(r"^(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*(\S*)\s*\((at (?:most|least) [^)]*)\) at (.*)$")
WHY = {
    "logic": "no netlist: the logic bench runs the logic and the real-number models only",
    "flow": "the logic's place-and-route flow reads no netlist of the IP (and is not run yet)",
}


def parse(path):
    """{row: (status, value or None, text)} from the 'row ...' lines of one signoff sim output."""
    rows = {}
    if not os.path.isfile(path):
        return None
    with open(path) as f:
        for line in f:
            m = ROW.match(line.strip())
            if not m:
                continue
            name, status, rest = m.groups()
            v = VALUE.match(rest)
            rows[name] = (status, float(v.group(1)) if v else None, rest)
    return rows


def margin(spec, x):
    if "max" in spec:
        return spec["max"] - x
    return x - spec["min"]


def fmt(x):
    return "%.4g" % x


def bench_reason(folder, figure):
    """The bench's own words for a figure it did not print: its '# ...: not printed: WHY' line in
    the run folder's command.log, with the seeds and N whose landing is unreachable."""
    for log in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "command.log"))):
        why, where = None, []
        with open(log) as f:
            for line in f:
                m = re.match(r"^# ([a-z_, ]+): not printed: (.*)$", line.strip())
                if m and figure in [x.strip() for x in m.group(1).split(",")]:
                    why = m.group(2)
                m = re.match(r"^# (s\d+): f_min .* landing \(rng/band/code\) (.*), \d+ s$", line.strip())
                if m:
                    where += ["%s N = %s" % (m.group(1), x.split(":")[0][1:])
                              for x in m.group(2).split() if x.endswith("/unreachable")]
        if why:
            return why + (" (%s)" % ", ".join(where) if where else "")
    return None


def cell(res, name, folder=None, figure=None):
    """A figure with its state, or the reason it has none."""
    if res is None:
        return "no run", None
    if name not in res:
        return "no row printed", None
    status, val, text = res[name]
    if val is None:
        own = bench_reason(folder, figure) if folder and figure and "was printed" in text else None
        if own:
            return "no figure (%s)" % own.replace("|", "/"), None
        reason = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]*, ", "", text.split("; see ")[0])
        reason = re.sub(r" \(only: .*", "", reason).replace("|", "/")
        return "no figure (%s)" % (reason if len(reason) <= 140 else reason[:137] + "..."), None
    word = "met" if status.startswith("met") else "missed" if status.startswith("missed") else status
    return "%s (%s)" % (fmt(val), word), val


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("runs")
    ap.add_argument("out")
    ap.add_argument("--commit", required=True, help="the commit whose cells and benches the runs ran")
    ap.add_argument("--limits", default="signoff/saatick.limits.toml")
    ap.add_argument("--causes", help="a hand-written file of the causes, appended as it stands")
    a = ap.parse_args()
    with open(a.limits, "rb") as f:
        specs = tomllib.load(f)["spec"]
    lines = []
    moves = []
    vanished = []
    for s in specs:
        bench = s["figure"].split(".")[0]
        limit = ("<= %s" % s["max"]) if "max" in s else (">= %s" % s["min"])
        unit = s.get("unit", "")
        label = s["name"] + (" (stretch)" if s.get("stretch") else "")
        if bench in WHY:
            lines.append("| %s | %s %s | all | %s | | | |" % (label, limit, unit, WHY[bench]))
            continue
        corners = s.get("corners", CORNERS)
        nmuls = s.get("at", {}).get("nmul")
        nmuls = [nmuls] if isinstance(nmuls, int) else (nmuls or [None])
        for c in corners:
            for n in nmuls:
                stem = "%s_%s" % (bench, c) + ("_N%d" % n if n is not None else "")
                res = {k: parse(os.path.join(a.runs, k, stem + ".txt")) for k in ("nom", "dbl")}
                fig = s["figure"].split(".", 1)[1]
                tn, vn = cell(res["nom"], s["name"], os.path.join(a.runs, "nom", stem), fig)
                td, vd = cell(res["dbl"], s["name"], os.path.join(a.runs, "dbl", stem), fig)
                if vd is None and vn is not None and res["dbl"] is not None and not s.get("stretch"):
                    vanished.append((s["name"], c, n))
                move = ""
                if vn is not None and vd is not None:
                    d = margin(s, vd) - margin(s, vn)
                    move = "%+.4g" % d
                    if not s.get("stretch"):
                        moves.append((s["name"], c, n, margin(s, vn), margin(s, vd)))
                where = c + (" N = %d" % n if n is not None else "")
                runs = "`%s`" % stem
                lines.append("| %s | %s %s | %s | %s | %s | %s | %s |" % (label, limit, unit, where, tn, td, move, runs))
    lost = [m for m in moves if m[3] >= 0 > m[4]]
    gained = [m for m in moves if m[3] < 0 <= m[4]]
    with open(a.out, "w") as f:
        f.write("# Doubled wire loads: every row at nominal and doubled cwire_osc\n\n")
        f.write("Generated by `benches/wireload.py` from the runs of `make wireload`; do not edit by hand.\n\n")
        f.write("On ASAP7 nothing analog is drawn; this study stands in for layout. Every net of the ring and\n"
                "of the retention stage carries `cwire_osc`: 0.15 fF at nominal (the limits' value at every\n"
                "corner) and 0.3 fF doubled. Each figure is a run of\n"
                "`signoff sim build/wireload/cfg.toml BENCH --corner C --at cwire_osc=X` (loop: also `--at nmul=N`;\n"
                "the configuration includes signoff/saatick.toml and adds only patience = 3, as the runs share\n"
                "the cores eight at a time) on the cells and benches of commit %s; the Runs column names the output file under\n"
                "`build/wireload/nom/` and `build/wireload/dbl/`. The margin's move is the doubled margin minus\n"
                "the nominal one, in the row's unit (positive: more margin). A figure marked missed misses\n"
                "the locked limit; 'no figure' quotes the run's reason.\n\n" % a.commit)
        f.write("Rows whose margin is lost at doubled loads (met at nominal, missed doubled): %s.\n\n"
                % (", ".join("%s at %s%s" % (m[0], m[1], "" if m[2] is None else " N = %d" % m[2]) for m in lost)
                   or "none among the figures both columns have"))
        f.write("Rows with a figure at nominal and none doubled: %s.\n\n"
                % (", ".join("%s at %s%s" % (m[0], m[1], "" if m[2] is None else " N = %d" % m[2]) for m in vanished)
                   or "none"))
        f.write("Rows missed at nominal and met doubled: %s.\n\n"
                % (", ".join("%s at %s%s" % (m[0], m[1], "" if m[2] is None else " N = %d" % m[2]) for m in gained)
                   or "none"))
        f.write("| Row | Limit | Corner | Nominal (0.15 fF) | Doubled (0.3 fF) | Margin move | Runs |\n")
        f.write("|---|---|---|---|---|---|---|\n")
        f.write("\n".join(lines) + "\n")
        if a.causes:
            with open(a.causes) as g:
                f.write("\n## Causes (hand-written, from %s)\n\n" % a.causes + g.read())
    print("wrote %s: %d lines, %d figure pairs, %d margins lost" % (a.out, len(lines), len(moves), len(lost)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
