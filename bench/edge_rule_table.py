#!/usr/bin/env python3
"""The declared edge's rule as char chose it: char/edge_rule.csv as markdown.

Per corner, edge and rule slew: the members that reached it, the chosen candidate and its worst
delay error over the family on the sample arcs, the family's median shape's and the former chain
edge's (inv_1_chain: two inv_1 stages into receivers that each drive four inv_1) beside it; then per
corner the worst over its rule slews of each. Usage: edge_rule_table.py OUT/char/edge_rule.csv
"""
import csv
import math
import sys


def pct(x):
    return "–" if x is None or math.isnan(x) else f"{100 * x:.1f}"


def main(path):
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows:
        sys.exit(f"edge rule table: no rows in {path}")
    keys, acc = [], {}
    for r in rows:
        k = (r["corner"], r["edge"], float(r["slew_ns"]))
        if k not in acc:
            keys.append(k)
            acc[k] = {"members": r["members"], "chosen": "", "worst": math.nan, "median": math.nan, "chain": math.nan}
        a = acc[k]
        if not r["candidate"]:
            continue
        w = float(r["worst_abs_delay_error"])
        if r["chosen"] == "1":
            a["chosen"], a["worst"] = r["candidate"], w
        if r["candidate"] == "median":
            a["median"] = w
        if r["candidate"] == "inv_1_chain":
            a["chain"] = w
    print("| corner | edge | slew ns | members | chosen | its worst % | median's % | former chain edge's % |")
    print("|---|---|---|---|---|---|---|---|")
    per = {}
    for k in keys:
        a = acc[k]
        print(f"| {k[0]} | {k[1]} | {k[2]:.4g} | {a['members']} | {a['chosen'] or '– (no member reached)'} | "
              f"{pct(a['worst'])} | {pct(a['median'])} | {pct(a['chain'])} |")
        p = per.setdefault(k[0], {"worst": [], "median": [], "chain": []})
        for n in ("worst", "median", "chain"):
            if not math.isnan(a[n]):
                p[n].append(a[n])
    print()
    print("| corner | rule slews × edges chosen | worst of the chosen % | worst of the median % | worst of the former chain edge % |")
    print("|---|---|---|---|---|")
    for c, p in per.items():
        m = lambda v: max(v) if v else math.nan
        print(f"| {c} | {len(p['worst'])} | {pct(m(p['worst']))} | {pct(m(p['median']))} | {pct(m(p['chain']))} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
