#!/usr/bin/env python3
"""Judges one gate of a planted fault from the product's own output files.

usage: fault_gate.py CLEAN_OUT FAULT_OUT KIND ARGS...
  summary ROW                     verify/summary.csv row ROW: its figure against its bound
  heldout CORNER CELL RELATED_PIN verify/heldout.csv, worst |rel_error| on that arc, against the
                                  spec's bounds.heldout_worst (the summary row
                                  heldout_CORNER_CELL_worst_abs_rel_error must carry the same bound)
  band CHAIN MODEL REGION         errors/points.csv, nominal non-calibration points of the chain:
                                  how far the fault's errors land outside the clean tree's band,
                                  the smaller of the two edges (both edges must leave it), against
                                  the spec's bounds.fault_band
Every tolerance is the spec's (configs/spec.yaml beside this script, or $WUDEL_SPEC): a summary
row's bound was written from it by wudel.
Prints one line, figure,tolerance,detail. Exit 0: the fault's figure is outside the tolerance and
the clean tree's inside it (caught); 1: not caught; 2: the gate cannot judge (a missing file, row
or value, a flagged point, or a gate that fails on the clean tree), never counted as caught.
"""
import csv
import math
import os
import sys

import yaml


class CannotJudge(Exception):
    pass


def spec_bound(key):
    path = os.environ.get("WUDEL_SPEC") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "configs", "spec.yaml")
    try:
        with open(path) as f:
            bounds = yaml.safe_load(f)["bounds"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise CannotJudge(f"no spec bound {key} in {path}: {e}")
    return number(bounds.get(key), f"spec bound {key}")


def caught(figure, tolerance):
    """The decision: a fault is caught only by a figure strictly past its tolerance."""
    return figure > tolerance


def rows(path):
    if not os.path.isfile(path):
        raise CannotJudge(f"no {path}")
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def number(text, what):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise CannotJudge(f"{what}: no value ({text!r})")
    if not math.isfinite(v):
        raise CannotJudge(f"{what}: not a number ({text})")
    return v


def summary_row(out, name):
    found = [r for r in rows(os.path.join(out, "verify", "summary.csv")) if r["name"] == name]
    if len(found) != 1:
        raise CannotJudge(f"{out}: summary row {name} appears {len(found)} times")
    r = found[0]
    return number(r["figure"], name), number(r["bound"], name + " bound"), r["pass"] == "true"


def summary_gate(clean, fault, name):
    cf, bound, cpass = summary_row(clean, name)
    if not cpass or cf > bound:
        raise CannotJudge(f"the clean tree fails {name} ({cf:g} against {bound:g})")
    ff, fbound, fpass = summary_row(fault, name)
    if fbound != bound:
        raise CannotJudge(f"{name}: the bound moved from {bound:g} to {fbound:g}")
    if ff > bound and fpass:
        raise CannotJudge(f"{name}: {ff:g} over {bound:g} yet marked passing")
    if ff <= bound and not fpass:
        raise CannotJudge(f"{name}: fails with {ff:g} inside {bound:g} (a missing or flagged point, not a value)")
    return ff, bound, f"clean {cf:g}", caught(ff, bound)


def heldout_figure(out, corner, cell, pin):
    pts = [r for r in rows(os.path.join(out, "verify", "heldout.csv"))
           if r["corner"] == corner and r["cell"] == cell and r["related_pin"] == pin]
    if not pts:
        raise CannotJudge(f"{out}: no held-out point of {cell} {pin} at {corner}")
    for r in pts:
        if r["flag"]:
            raise CannotJudge(f"{out}: held-out {cell} {pin} flagged: {r['flag']}")
    return max(abs(number(r["rel_error"], f"held-out {cell} {pin}")) for r in pts), len(pts)


def heldout_gate(clean, fault, corner, cell, pin):
    row = f"heldout_{corner}_{cell}_worst_abs_rel_error"
    bound = spec_bound("heldout_worst")
    _, written, _ = summary_row(clean, row)
    if written != bound:
        raise CannotJudge(f"{row}: bound {written:g} written, the spec says {bound:g}")
    cf, n = heldout_figure(clean, corner, cell, pin)
    if cf > bound:
        raise CannotJudge(f"the clean tree misses {cell} {pin} by {cf:g}, over {bound:g}")
    ff, m = heldout_figure(fault, corner, cell, pin)
    if m != n:
        raise CannotJudge(f"held-out {cell} {pin}: {n} points clean, {m} with the fault")
    return ff, bound, f"clean {cf:g} over {n} points", caught(ff, bound)


def band_errors(out, chain, model, region, edge):
    pts = [r for r in rows(os.path.join(out, "errors", "points.csv"))
           if r["chain"] == chain and r["model"] == model and r["region"] == region and r["edge"] == edge
           and r["perturbation"] == "" and r["calibration"] == "false"]
    return [number(r["rel_error"], f"{chain} {model} {edge} at {r['vdd']} V ({r['reason']})") for r in pts]


def band_gate(clean, fault, chain, model, region):
    distances, detail = [], []
    for edge in ("fall", "rise"):
        good = band_errors(clean, chain, model, region, edge)
        bad = band_errors(fault, chain, model, region, edge)
        if len(good) < 2:
            raise CannotJudge(f"{chain} {model} {edge}: {len(good)} {region} points, a band needs 2")
        if len(bad) != len(good):
            raise CannotJudge(f"{chain} {model} {edge}: {len(good)} points clean, {len(bad)} with the fault")
        lo, hi = min(good), max(good)
        d = max(max(lo - e, e - hi) for e in bad)
        distances.append(d)
        detail.append(f"{edge} band [{lo:.3g}, {hi:.3g}] left by {d:.3g}")
    figure = min(distances)
    tolerance = spec_bound("fault_band")
    return figure, tolerance, "; ".join(detail), caught(figure, tolerance)


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    clean, fault, kind, args = argv[1], argv[2], argv[3], argv[4:]
    gates = {"summary": (summary_gate, 1), "heldout": (heldout_gate, 3), "band": (band_gate, 3)}
    if kind not in gates or len(args) != gates[kind][1]:
        print(f"fault_gate: unknown gate {' '.join(argv[3:])}", file=sys.stderr)
        return 2
    try:
        figure, tolerance, detail, caught = gates[kind][0](clean, fault, *args)
    except CannotJudge as e:
        print(f"fault_gate: {e}", file=sys.stderr)
        return 2
    print(f"{figure:.6g},{tolerance:.6g},{detail}")
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
