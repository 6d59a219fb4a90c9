#!/usr/bin/env python3
"""What the gap between extracted-netlist tables and the kit's shipped tables is made of, from a
`wudel extract` + `wudel char` output folder on extracted netlists (configs/ci_extracted.yaml):

1. per input pin, the capacitance the extraction adds on the pin's net (the sum of its grounded and
   coupling capacitors in OUT/extract/cells.spice) beside the pin capacitance measured on
   extracted netlists (OUT/char/pin_capacitance.csv: charge and delay-equivalent, rise and fall),
   on plain ones when a plain run's folder is given, and the kit's shipped rise/fall_capacitance;
2. per output, the extracted capacitance on its net and the drain junction area and perimeter the
   extraction gives its transistors (the schematic netlist gives none: ad = as = pd = ps = 0);
3. per cell and table, the worst arc's signed median error against the shipped table, plain and
   extracted (OUT/char/shipped_compare.csv): which side of the kit's table each netlist lies on.

Usage: python3 scripts/extract_gap.py OUT_EXTRACTED [OUT_PLAIN]  (prints Markdown)."""
import csv
import os
import re
import sys
from collections import defaultdict

SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}
CORNER = "tt_025C_1v80"  # the shipped corner the comparison and the pin capacitances are read at
UNIT = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not m:
        raise SystemExit(f"extract_gap: not a number {text!r}")
    return float(m.group(1)) * UNIT.get(m.group(2).lower(), 1.0)


def read_cells(path):
    """cell -> (ports, capacitors [(a, b, farads)], transistors [(d, g, s, model, params)])."""
    cells, cur = {}, None
    for line in open(path):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0] == ".subckt":
            cur = cells[tok[1]] = (tok[2:], [], [])
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None and tok[0][0] == "C":
            cur[1].append((tok[1], tok[2], value(tok[3])))
        elif cur is not None and tok[0][0] == "X":
            params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            cur[2].append((tok[1], tok[2], tok[3], tok[5], params))
    return cells


def shipped_pin_caps(lib, cell):
    text = open(lib).read()
    start = text.index(f'cell ("{cell}")')
    end = text.find('\n    cell ("', start + 10)
    block = text[start:end if end > 0 else len(text)]
    caps = {}
    for m in re.finditer(r'pin \("(\w+)"\) \{(.*?)(?=\n        pin \(|\Z)', block, re.S):
        body = m.group(2)
        got = {k: float(v) for k, v in re.findall(r"\b(rise_capacitance|fall_capacitance|capacitance) : ([0-9.eE+-]+);", body)}
        if got:
            caps[m.group(1)] = got
    return caps


def pin_caps(out):
    path = os.path.join(out, "char", "pin_capacitance.csv")
    caps = {}
    if os.path.exists(path):
        for r in csv.DictReader(open(path)):
            # The shipped corner only: a run of more corners holds the others too.
            if r["corner"] == CORNER:
                caps[(r["cell"], r["pin"], r["edge"])] = (float(r["charge_pf"]), float(r["effective_pf"]))
    return caps


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    out = sys.argv[1]
    plain = pin_caps(sys.argv[2]) if len(sys.argv) == 3 else {}
    cells = read_cells(os.path.join(out, "extract", "cells.spice"))
    ours = pin_caps(out)
    if not ours:
        raise SystemExit(f"extract_gap: no {out}/char/pin_capacitance.csv")
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{CORNER}.lib")
    names = sorted({c for c, _, _ in ours}, key=lambda c: list(ours).index(next(k for k in ours if k[0] == c)))
    print("| cell | pin | extracted C on the net (fF) | delay-equivalent rise / fall, extracted (fF) |"
          + (" plain (fF) |" if plain else "") + " shipped rise / fall (fF) | extracted / shipped |")
    print("|---|---|---|---|" + ("---|" if plain else "") + "---|---|")
    for cell in names:
        full = "sky130_fd_sc_hd__" + cell
        ports, caps, fets = cells[full]
        shipped = shipped_pin_caps(lib, full)
        for pin in [p for p in ports if p not in SUPPLIES and (cell, p, "rise") in ours]:
            wire = sum(c for a, b, c in caps if pin in (a, b)) * 1e15
            er, ef = ours[(cell, pin, "rise")][1] * 1e3, ours[(cell, pin, "fall")][1] * 1e3
            sr, sf = shipped[pin]["rise_capacitance"] * 1e3, shipped[pin]["fall_capacitance"] * 1e3
            row = f"| {cell} | {pin} | {wire:.3f} | {er:.3f} / {ef:.3f} |"
            if plain:
                pr, pf = plain[(cell, pin, "rise")][1] * 1e3, plain[(cell, pin, "fall")][1] * 1e3
                row += f" {pr:.3f} / {pf:.3f} |"
            row += f" {sr:.3f} / {sf:.3f} | {er / sr:.3f} / {ef / sf:.3f} |"
            print(row)
    print()
    print("| cell | output | extracted C on the net (fF) | drain junction area (um^2) / perimeter (um) on it, nfet | pfet |")
    print("|---|---|---|---|---|")
    for cell in names:
        full = "sky130_fd_sc_hd__" + cell
        ports, caps, fets = cells[full]
        outs = [p for p in ports if p not in SUPPLIES and (cell, p, "rise") not in ours]
        for pin in outs:
            wire = sum(c for a, b, c in caps if pin in (a, b)) * 1e15
            print(f"| {cell} | {pin} | {wire:.3f} | {junction(fets, pin, 'nfet')} | {junction(fets, pin, 'pfet')} |")
    print()
    compare = os.path.join(out, "char", "shipped_compare.csv")
    rows = defaultdict(dict)
    for r in csv.DictReader(open(compare)):
        if r["corner"] != CORNER:
            continue
        rows[(r["cell"], r["table"])][r["netlist"]] = (float(r["worst_arc_median_signed_rel_error"]), r["worst_arc"])
    print("| cell | table | plain: worst arc's signed median (%) | extracted (%) | extracted - plain (points) |")
    print("|---|---|---|---|---|")
    for (cell, table), by in rows.items():
        if "plain" in by and "extracted" in by:
            p, e = by["plain"][0] * 100, by["extracted"][0] * 100
            print(f"| {cell} | {table} | {p:+.1f} ({by['plain'][1]}) | {e:+.1f} ({by['extracted'][1]}) | {e - p:+.1f} |")


def junction(fets, pin, kind):
    """Drain/source junction area and perimeter of `kind` transistors on net `pin` (the areas are
    in um^2 and um: ext2spice scale off, the models' .option scale=1.0u)."""
    area = perim = 0.0
    for d, g, s, model, params in fets:
        if kind not in model:
            continue
        if d == pin:
            area += value(params["ad"]); perim += value(params["pd"])
        if s == pin:
            area += value(params["as"]); perim += value(params["ps"])
    return f"{area:.3f} / {perim:.2f}"


if __name__ == "__main__":
    main()
