#!/usr/bin/env python3
"""Prints the nominal median |error| per model, edge and VDD region of one or two runs of
`wudel compare` (DIR/errors/summary.csv), side by side: median |rel_error|, the count of predicted
points and of points without a value, and, where the file has it, the median |ln(pred/meas)|.

usage: python3 scripts/compare_medians.py SUMMARY.csv [LATER_SUMMARY.csv]
"""
import csv
import sys

MODELS = ["oracle", "oracle_sub", "shockley", "alpha_power", "subthreshold", "subthreshold_thesis", "thesis_restored"]


def load(path):
    with open(path, newline="") as f:
        return {(r["model"], r["edge"], r["region"]): r for r in csv.DictReader(f) if r["perturbation"] == ""}


def cell(r):
    if r is None:
        return f"{'(none)':>28}"
    med = f"{100 * float(r['median_abs_rel_error']):.3g} %" if r["median_abs_rel_error"] else "-"
    ln = r.get("median_abs_log_error") or ""
    ln = f"{float(ln):.3g}" if ln else "-"
    return f"{med:>11} {ln:>6} n={r['count']:>2} u={r['undefined']:>2}"


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    runs = [load(p) for p in sys.argv[1:]]
    print(f"{'model':20} {'edge':4} {'region':6}" + "".join(f" | {'median |rel|  |ln|  count undef':>28}" for _ in runs))
    for m in MODELS:
        for e in ("fall", "rise"):
            for g in ("super", "near", "sub"):
                if all((m, e, g) not in r for r in runs):
                    continue
                print(f"{m:20} {e:4} {g:6}" + "".join(" | " + cell(r.get((m, e, g))) for r in runs))


if __name__ == "__main__":
    main()
