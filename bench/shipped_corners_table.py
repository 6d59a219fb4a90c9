#!/usr/bin/env python3
"""samples/report_shipped_corners.md from a `wudel char` run of configs/shipped_corners.yaml.

Per corner, the worst cell's worst-arc median |error| against the kit's table (char/shipped_compare.csv,
the gate's figure) and the bound; per corner and cell, the worst table's median; then findings about
the kit: timing tables of the first set that fall with load in the kit's file where ours, on the same
points, do not (char/shipped_index_tables_plain_ramp.csv where the run wrote it, else char/tables.csv). Usage: shipped_corners_table.py OUT PDK_ROOT COMMAND COMMIT
"""
import csv
import os
import re
import sys
from collections import defaultdict

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FALL_TOL = 1e-3  # a fall of more than 0.1 % of the smaller value counts


def groups(text, kind):
    """(argument, body) of each top-level `kind (...) { ... }` group in text."""
    out = []
    for m in re.finditer(r'\b' + kind + r'\s*\(\s*"?([^")]*)"?\s*\)\s*\{', text):
        depth, i = 1, m.end()
        while depth:
            c = text[i]
            depth += c == '{'
            depth -= c == '}'
            i += 1
        out.append((m.group(1), text[m.end():i - 1]))
    return out


def numbers(s):
    return [float(x) for x in re.findall(r'[-+0-9.eE]+', s)]


def kit_tables(lib_path, cells):
    """{(cell, related, pin, table): (index_2, rows)} for the named cells."""
    text = open(lib_path).read()
    out = {}
    for name, body in groups(text, "cell"):
        short = name.replace("sky130_fd_sc_hd__", "")
        if short not in cells:
            continue
        for pin, pbody in groups(body, "pin"):
            for _, tbody in groups(pbody, "timing"):
                rel = re.search(r'related_pin\s*:\s*"([^"]+)"', tbody)
                if not rel:
                    continue
                for t in TABLES:
                    for _, g in groups(tbody, t):
                        i2 = re.search(r'index_2\s*\(\s*"([^"]*)"', g)
                        vals = re.search(r'values\s*\((.*?)\)\s*;', g, re.S)
                        if not i2 or not vals:
                            continue
                        rows = [numbers(r) for r in re.findall(r'"([^"]*)"', vals.group(1))]
                        out[(short, rel.group(1), pin, t)] = (numbers(i2.group(1)), rows)
    return out


def falls(rows):
    """(row, column) where a row's value falls with load beyond the tolerance."""
    hits = []
    for i, r in enumerate(rows):
        for j in range(len(r) - 1):
            lo = min(abs(r[j]), abs(r[j + 1]))
            if r[j + 1] < r[j] - FALL_TOL * max(lo, 1e-12):
                hits.append((i, j))
    return hits


def main():
    out, pdk, command, commit = sys.argv[1:5]
    rows = list(csv.DictReader(open(os.path.join(out, "char", "shipped_compare.csv"))))
    if not rows:
        sys.exit("shipped_corners_table: no rows in char/shipped_compare.csv")
    bound = float(rows[0]["bound"])
    worst = defaultdict(dict)  # corner -> cell -> (median, table)
    for r in rows:
        m = float(r["worst_arc_median_rel_error"])
        cur = worst[r["corner"]].get(r["cell"])
        if cur is None or m > cur[0]:
            worst[r["corner"]][r["cell"]] = (m, r["table"])
    corners = sorted(worst)
    cells = sorted({c for k in worst.values() for c in k})
    p = print
    p("# The first set at every shipped corner, against the kit's tables")
    p()
    p(f"Made by `{command}` at {commit}: `wudel char` on configs/shipped_corners.yaml (plain netlists, ramp")
    p("inputs into a capacitor, the kit's inv_1 index), then bench/shipped_corners_table.py. Figure: the")
    p("median over each arc's points of |ours - kit| / |kit|, the worst arc of each table, as the gate")
    p(f"judges it (char/shipped_compare.csv); bound {bound:.0%} for plain netlists.")
    p()
    p("| corner | worst cell | its worst table | median | cells within the bound |")
    p("|---|---|---|---|---|")
    for c in corners:
        cell, (m, t) = max(worst[c].items(), key=lambda kv: kv[1][0])
        ok = sum(1 for v in worst[c].values() if v[0] <= bound)
        p(f"| {c} | {cell} | {t} | {m:.1%} | {ok} of {len(worst[c])} |")
    p()
    p("Per corner and cell, the worst table's median |error|:")
    p()
    p("| corner | " + " | ".join(cells) + " |")
    p("|---|" + "---|" * len(cells))
    for c in corners:
        p(f"| {c} | " + " | ".join(f"{worst[c][k][0]:.1%}" if k in worst[c] else "–" for k in cells) + " |")
    p()
    # Findings about the kit: its tables falling with load where ours (same corner, cell, arc, table,
    # on the kit's index) do not.
    ours = defaultdict(dict)
    our_loads = defaultdict(dict)
    # Ours on the kit's own points, where the run wrote them (char/shipped_index_tables_plain_ramp.csv);
    # else the configured grid's tables, which share the kit's index only for cells on inv_1's.
    ours_csv = os.path.join(out, "char", "shipped_index_tables_plain_ramp.csv")
    if not os.path.exists(ours_csv):
        ours_csv = os.path.join(out, "char", "tables.csv")
    with open(ours_csv) as f:
        for r in csv.DictReader(f):
            key = (r["corner"], r["cell"].replace("sky130_fd_sc_hd__", ""), r["related_pin"], r["pin"], r["table"])
            our_loads[key][int(r["i2"])] = float(r["load_pf"])
            if not r["flag"]:
                ours[key][(int(r["i1"]), int(r["i2"]))] = float(r["value"])
    p("## Findings about the kit")
    p()
    p(f"Timing tables of these cells in the kit's files whose value falls with load (by more than {FALL_TOL:.1%})")
    p("along a row, where ours at the same corner, arc and index do not fall:")
    p()
    found = 0
    other_index = 0
    lines = []
    for c in corners:
        lib = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/lib", f"sky130_fd_sc_hd__{c}.lib")
        for (cell, rel, pin, t), (i2, trows) in sorted(kit_tables(lib, set(cells)).items()):
            mine = ours.get((c, cell, rel, pin, t), {})
            loads = our_loads.get((c, cell, rel, pin, t), {})
            # Ours on the same points only (the kit writes a cell's index to 6 digits, its templates to 8): a
            # table of ours on other loads is counted apart, never compared.
            if len(loads) != len(i2) or any(abs(loads.get(j, -1) - x) > 1e-4 * x for j, x in enumerate(i2)):
                other_index += 1
                continue
            for (i, j) in falls(trows):
                a, b = mine.get((i, j)), mine.get((i, j + 1))
                if a is None or b is None or b < a - FALL_TOL * min(abs(a), abs(b)):
                    continue
                found += 1
                lines.append(f"| {c} | {cell} | {rel}->{pin} | {t} | {i + 1} | {i2[j]:g} → {i2[j + 1]:g} pF | "
                             f"{trows[i][j]:g} → {trows[i][j + 1]:g} | {a:g} → {b:g} |")
    if lines:
        p("| corner | cell | arc | table | slew row | loads | kit (ns) | ours (ns) |")
        p("|---|---|---|---|---|---|---|---|")
        for l in lines:
            p(l)
    else:
        p("(none)")
    p()
    p(f"{found} points in all, from {os.path.relpath(ours_csv, out)}; {other_index} kit tables without ours on the")
    p("same load index were not compared.")


if __name__ == "__main__":
    main()
