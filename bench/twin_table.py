#!/usr/bin/env python3
"""The twin table: sky130_fd_sc_hd cells against their sky130_fd_sc_hdll twins, per VDD and cell,
from two `wudel char` + `wudel energy` runs on the same VDD grid and index grids
(configs/twins_hd.yaml and configs/twins_hdll.yaml). Every figure is read from our own runs:

- delay and transition: the worst arc's larger edge (cell_rise or cell_fall; rise_transition or
  fall_transition) at the stated point: the middle load of the corner's grid (the same number in
  both runs) and one physical input edge, hd's middle slew index as a time between the 20 % and
  80 % thresholds. hdll's slew_derate_from_library is 0.75 (hd's 1.0), so the same edge is another
  index value in hdll's tables (index = time / derate), read there by linear interpolation along
  the slew axis, and its transitions are written back to 20-80 % times (value x derate);
- leakage: cell_leakage_power of the per-cell library (energy/energy.csv, leakage_nw);
- energy per edge: energy/energy.csv's energy_per_transition_fj, each twin at its own fanout-4
  point (load 4 x its own mean input capacitance, input slew its own output transition there);
- area: the area the per-cell library carries (the shipped area of each library).

A cell below its functional floor at a VDD has no tables there: its row says so.
Usage: twin_table.py HD_OUT HDLL_OUT VDD [VDD ...] (volts as the corner names write them: 1.80 0.55)
"""
import csv
import os
import re
import sys

HD, HDLL = "sky130_fd_sc_hd__", "sky130_fd_sc_hdll__"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def fail(msg):
    sys.stderr.write("twin_table: " + msg + "\n")
    sys.exit(1)


def read_csv(path):
    if not os.path.isfile(path):
        fail("no " + path)
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows:
        fail(path + ": no rows")
    return rows


def short(cell):
    for p in (HDLL, HD):
        if cell.startswith(p):
            return cell[len(p):]
    return cell


def corner_name(vdd):
    v = "%.2f" % float(vdd)
    return "tt_025C_" + v.replace(".", "v")


def derate(out, corner):
    path = os.path.join(out, "lib", corner + ".lib")
    if not os.path.isfile(path):
        fail("no " + path)
    m = re.search(r"slew_derate_from_library\s*:\s*([0-9.eE+-]+)\s*;", open(path).read())
    if not m:
        fail(path + ": no slew_derate_from_library")
    return float(m.group(1))


def columns(out, corner):
    """cell -> {(arc, table): [(slew index, value), ...]} at the middle load of the corner's grid,
    and that load."""
    rows = [r for r in read_csv(os.path.join(out, "char", "tables.csv")) if r["corner"] == corner]
    if not rows:
        return {}, None
    mid2 = max(int(r["i2"]) for r in rows) // 2
    got, loads = {}, set()
    for r in rows:
        if int(r["i2"]) != mid2 or r["table"] not in TABLES:
            continue
        if r["flag"]:
            fail("%s %s %s: flagged point (%s)" % (out, r["cell"], r["table"], r["flag"]))
        loads.add(r["load_pf"])
        arc = (r["related_pin"], r["pin"], r["when"], r["table"])
        got.setdefault(short(r["cell"]), {}).setdefault(arc, []).append((float(r["slew_ns"]), float(r["value"])))
    if len(loads) != 1:
        fail("%s %s: the cells' middle loads differ: %s" % (out, corner, sorted(loads)))
    return got, loads.pop()


def at_slew(points, slew):
    """Linear interpolation along the slew index (the tables' own lookup along one axis)."""
    points = sorted(points)
    if not points[0][0] <= slew <= points[-1][0]:
        fail("slew %g outside the index %g..%g" % (slew, points[0][0], points[-1][0]))
    for (s0, v0), (s1, v1) in zip(points, points[1:]):
        if s0 <= slew <= s1:
            return v0 + (v1 - v0) * (slew - s0) / (s1 - s0)
    return points[-1][1]


def point_figures(cols, edge_ns, run_derate):
    """cell -> (worst delay, worst transition as a 20-80 % time) for an input edge of edge_ns between
    the slew thresholds: the library's index there is edge_ns / its derate."""
    out = {}
    for cell, arcs in cols.items():
        delay = transition = 0.0
        for (rp, pin, when, table), pts in arcs.items():
            v = at_slew(pts, edge_ns / run_derate)
            if table in ("cell_rise", "cell_fall"):
                delay = max(delay, v)
            else:
                transition = max(transition, v * run_derate)
        out[cell] = (delay, transition)
    return out


def energy_figures(out, vdd):
    got = {}
    for r in read_csv(os.path.join(out, "energy", "energy.csv")):
        if abs(float(r["vdd"]) - float(vdd)) > 1e-9 or r["process"] != "tt" or float(r["temp_c"]) != 25:
            continue
        got[short(r["cell"])] = None if r["flag"] else (float(r["energy_per_transition_fj"]), float(r["leakage_nw"]))
    return got


def area(out, corner, cell):
    path = os.path.join(out, "lib", corner, cell + ".lib")
    if not os.path.isfile(path):
        return None
    m = re.search(r"\barea\s*:\s*([0-9.eE+-]+)\s*;", open(path).read())
    if not m:
        fail(path + ": no area")
    return float(m.group(1))


def fmt(v):
    return "-" if v is None else "%.4g" % v


def ratio(a, b):
    return "-" if a is None or b is None or a == 0 else "%.2f" % (b / a)


def main():
    if len(sys.argv) < 4:
        fail("usage: twin_table.py HD_OUT HDLL_OUT VDD [VDD ...]")
    hd_out, hdll_out, vdds = sys.argv[1], sys.argv[2], sys.argv[3:]
    print("| VDD | cell | delay hd / hdll (ns) | hdll/hd | transition hd / hdll (ns) | hdll/hd | leakage hd / hdll (nW) | hdll/hd "
          "| energy per edge hd / hdll (fJ) | hdll/hd | area hd / hdll (um2) | hdll/hd | point: input 20-80 % (ns), load (pF) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    rows = 0
    for vdd in vdds:
        corner = corner_name(vdd)
        d_hd, d_ll = derate(hd_out, corner), derate(hdll_out, corner)
        c_hd, load_hd = columns(hd_out, corner)
        c_ll, load_ll = columns(hdll_out, corner)
        if load_hd is not None and load_ll is not None and load_hd != load_ll:
            fail("%s: the runs' middle loads differ (%s, %s)" % (corner, load_hd, load_ll))
        # The stated edge: hd's middle slew index as a time between the slew thresholds.
        mids = sorted({s for arcs in c_hd.values() for pts in arcs.values() for s, _ in pts})
        edge = mids[len(mids) // 2] * d_hd if mids else None
        p_hd = point_figures(c_hd, edge, d_hd) if edge else {}
        p_ll = point_figures(c_ll, edge, d_ll) if edge else {}
        e_hd, e_ll = energy_figures(hd_out, vdd), energy_figures(hdll_out, vdd)
        if not e_hd or not e_ll:
            fail("no energy rows at %s V in %s or %s" % (vdd, hd_out, hdll_out))
        for cell in sorted(set(e_hd) | set(e_ll)):
            if cell not in e_hd or cell not in e_ll:
                fail("%s: in one run only" % cell)
            a, b = p_hd.get(cell), p_ll.get(cell)
            if a is None or b is None or e_hd[cell] is None or e_ll[cell] is None:
                which = [n for n, x in (("hd", a), ("hdll", b)) if x is None]
                print("| %s | %s | below the functional floor (%s): no tables | | | | | | | | | | |" % (vdd, cell, ", ".join(which) or "energy"))
                rows += 1
                continue
            ar_hd, ar_ll = area(hd_out, corner, HD + cell), area(hdll_out, corner, HDLL + cell)
            print("| %s | %s | %s / %s | %s | %s / %s | %s | %s / %s | %s | %s / %s | %s | %s / %s | %s | %.4g, %s |" % (
                vdd, cell, fmt(a[0]), fmt(b[0]), ratio(a[0], b[0]),
                fmt(a[1]), fmt(b[1]), ratio(a[1], b[1]),
                fmt(e_hd[cell][1]), fmt(e_ll[cell][1]), ratio(e_hd[cell][1], e_ll[cell][1]),
                fmt(e_hd[cell][0]), fmt(e_ll[cell][0]), ratio(e_hd[cell][0], e_ll[cell][0]),
                fmt(ar_hd), fmt(ar_ll), ratio(ar_hd, ar_ll), edge, load_hd))
            rows += 1
    if not rows:
        fail("no rows")


if __name__ == "__main__":
    main()
