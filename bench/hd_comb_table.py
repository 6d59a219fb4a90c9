#!/usr/bin/env python3
"""samples/report_hd_comb.md from a run of bench/hd_comb.sh: cells done per corner, cells left out with
their reasons, the shipped-corner medians at 1.80 V per family (the worst cell's worst table), and
what the run cost (wall and CPU per step from OUT/times.csv, ngspice decks and CPU from every calls.csv,
flagged points from every char/tables.csv).

Usage: hd_comb_table.py OUT COMMAND COMMIT [STATE]   (STATE: a paragraph saying what the run covered)
OUT holds logic/ and the final `wudel char` (char/, lib/), OUT/chunks/NN/ the chunks' runs."""
import csv
import glob
import os
import re
import sys
from collections import defaultdict

out, command, commit = sys.argv[1:4]
state = sys.argv[4] if len(sys.argv) > 4 else ""
P = "sky130_fd_sc_hd__"


def short(c):
    return c[len(P):] if c.startswith(P) else c


def family(c):
    m = re.match(r"(.*)_(\d+)$", short(c))
    return m.group(1) if m else short(c)


def rows(path):
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def need(path):
    if not os.path.exists(path):
        sys.exit("hd_comb_table.py: no %s" % path)
    return path


taken_logic = []
for r in rows(need(os.path.join(out, "logic", "functions.csv"))):
    if r["cell"] not in taken_logic:
        taken_logic.append(r["cell"])
logic_fail = sorted({short(r["cell"]) for r in rows(os.path.join(out, "logic", "functions.csv")) if r["pass"] != "1"})
# The cells all_combinational leaves out: char/cells_left_out.csv of a whole run, else `wudel check`'s
# lines (OUT/check.txt) when the final char ran on the finished chunks alone.
not_taken = rows(need(os.path.join(out, "char", "cells_left_out.csv")))
if not not_taken:
    for line in open(need(os.path.join(out, "check.txt"))):
        m = re.match(r"left out: (\S+): (.*)", line.strip())
        if m:
            not_taken.append({"cell": short(m.group(1)), "reason": m.group(2)})

# Cells written per corner: the merged libraries' cell groups.
corners = []
done = {}
for lib in sorted(glob.glob(os.path.join(out, "lib", "*.lib"))):
    corner = os.path.basename(lib)[:-4]
    corners.append(corner)
    done[corner] = set(re.findall(r'^\s*cell \("([^"]+)"\)', open(lib).read(), re.M))
corners.sort(key=lambda c: -int(c[-4:-3] + c[-2:]))  # 1v80 first
left = defaultdict(list)  # cell -> [(corner, reason)]
for line in open(need(os.path.join(out, "char", "left_out.txt"))):
    line = line.strip()
    m = re.match(r"(\S+) (\S+): (.*)", line)
    if m:
        left[m.group(1)].append((m.group(2), m.group(3)))
configured = set()
for r in rows(need(os.path.join(out, "char", "floor.csv"))):
    configured.add(r["cell"])

shipped = [r for r in rows(need(os.path.join(out, "char", "shipped_compare.csv"))) if r["netlist"] == "plain"]
by_cell = defaultdict(list)
for r in shipped:
    by_cell[r["cell"]].append(r)

# Cost: every step's wall and CPU, every deck.
steps = rows(need(os.path.join(out, "times.csv")))
calls = []
for path in [os.path.join(out, "calls.csv")] + sorted(glob.glob(os.path.join(out, "chunks", "*", "calls.csv"))):
    if os.path.exists(path):
        calls += rows(path)
flagged = 0
for path in [os.path.join(out, "char", "tables.csv")]:
    for r in rows(need(path)):
        if r["flag"]:
            flagged += 1

w = sys.stdout.write
w("# Every combinational cell of sky130_fd_sc_hd at tt, 25 °C: 1.80, 0.60 and 0.35 V\n\n")
w("Made by `%s` at %s (configs/hd_comb.yaml: `cells: all_combinational`, the kit's inv_1 7 × 7 index at\n"
  "1.80 V, scaled by the fanout-of-one delay at 0.60 and 0.35 V; plain netlists, the project's default\n"
  "driver edges and receiving gates; the shipped comparison with the kit's ramps into capacitors), on a\n"
  "machine shared with four other runs (load average 15-27 on 8 cores).\n\n" % (command, commit))
if state:
    w(state.strip() + "\n\n")

w("## Cells\n\n")
w("The kit's shipped tt_025C_1v80 library times %d cells without state; the characteriser takes %d\n"
  "(logic proved every one: function from the transistors on every input vector at 1.8 V and %s V, arcs\n"
  "and senses against the shipped library%s).\n\n"
  % (len(taken_logic) + len(not_taken), len(taken_logic),
     rows(os.path.join(out, "logic", "functions.csv"))[0]["low_vdd"],
     "" if not logic_fail else "; failed: " + ", ".join(logic_fail)))
w("| corner | cells in the merged library | characterised, left out of it | not run |\n|---|---|---|---|\n")
for c in corners:
    lo = sum(1 for cell in configured if any(k == c for k, _ in left.get(cell, [])))
    w("| %s | %d | %d | %d |\n" % (c, len(done[c]), lo, len(taken_logic) - len(configured)))
w("\n")

not_run = [short(c) for c in taken_logic if c not in configured]
if not_run:
    w("Not run (%d; taken, proved by logic, not characterised in this run):\n\n%s.\n\n" % (len(not_run), ", ".join(not_run)))

w("OpenSTA reads each merged library and Yosys maps a 4-bit adder onto it (yosys/adder4.v; OUT/tools.csv):\n\n")
w("| corner | OpenSTA exit | cells read | Warning/Error lines | Yosys exit | cells in the adder's map |\n|---|---|---|---|---|---|\n")
for r in rows(need(os.path.join(out, "tools.csv"))):
    w("| %s | %s | %s | %s | %s | %s |\n" % (r["corner"], r["sta_exit"], r["sta_cells"], r["sta_problems"], r["yosys_exit"],
                                          r["yosys_map_cells"]))
w("\n")

w("## Cells left out\n\n")
w("Not taken by the characteriser (%d; src/wudel/logic/CellSupport.h, the netlist's reason):\n\n" % len(not_taken))
w("| cell | reason |\n|---|---|\n")
for r in not_taken:
    w("| %s | %s |\n" % (r["cell"], r["reason"].replace("|", "/")))
w("\nCharacterised and left out of the written libraries (char/left_out.txt):\n\n")
if not left:
    w("none\n")
else:
    w("| cell | corners | reason |\n|---|---|---|\n")
    for cell in sorted(left):
        reasons = sorted({r for _, r in left[cell]})
        cs = ", ".join(sorted({k for k, _ in left[cell]}))
        w("| %s | %s | %s |\n" % (short(cell), cs, "; ".join(x.replace("|", "/") for x in reasons)))
w("\n")

w("## The shipped comparison at 1.80 V, per family\n\n")
w("Median |ours − kit| / |kit| over each arc's points at the kit's own index (ramp inputs into a\n"
  "capacitor, as the kit measured), the worst arc of each table, as `char/shipped_compare.csv` holds it and\n"
  "the gate judges it (the spec's 25 % on plain netlists). Per family: the cell and table with the\n"
  "largest median, and how many of the family's characterised cells are within the bound.\n\n")
fam = defaultdict(list)
for cell, rs in by_cell.items():
    fam[family(cell)].append((cell, rs))
w("| family | cells | within 25 % | worst cell | worst table | median | worst arc |\n|---|---|---|---|---|---|---|\n")
worst_all = []
for f in sorted(fam):
    within = sum(1 for _, rs in fam[f] if all(r["pass"] == "true" for r in rs))
    cell, r = max(((cell, r) for cell, rs in fam[f] for r in rs), key=lambda x: float(x[1]["worst_arc_median_rel_error"]))
    m = float(r["worst_arc_median_rel_error"])
    worst_all.append(m)
    w("| %s | %d | %d | %s | %s | %.2f %% | %s |\n" % (f, len(fam[f]), within, cell, r["table"], 100 * m, r["worst_arc"]))
w("\n%d families, %d cells compared; %d cells within the bound in every table.\n\n"
  % (len(fam), len(by_cell), sum(1 for rs in by_cell.values() if all(r["pass"] == "true" for r in rs))))

w("## Cost\n\n")
w("| step | exit | wall (s) | CPU, wudel and ngspice (s) |\n|---|---|---|---|\n")
tw = tc = 0.0
for s in steps:
    cpu = float(s["user_s"]) + float(s["sys_s"])
    tw += float(s["wall_s"])
    tc += cpu
    w("| %s | %s | %.0f | %.0f |\n" % (s["step"], s["exit"], float(s["wall_s"]), cpu))
w("| all | | %.0f | %.0f |\n\n" % (tw, tc))
kinds = defaultdict(lambda: [0, 0, 0.0])
for r in calls:
    k = r["label"].split(" ")[0]
    kinds[k][0] += 1
    kinds[k][1] += int(r["points"])
    kinds[k][2] += float(r["cpu_s"])
w("| deck kind | ngspice processes | points | ngspice CPU (s) |\n|---|---|---|---|\n")
for k in sorted(kinds):
    n, p, c = kinds[k]
    w("| %s | %d | %d | %.0f |\n" % (k, n, p, c))
w("| all | %d | %d | %.0f |\n\n" % (sum(v[0] for v in kinds.values()), sum(v[1] for v in kinds.values()),
                                     sum(v[2] for v in kinds.values())))
w("Flagged table points in the final char/tables.csv: %d.\n" % flagged)
