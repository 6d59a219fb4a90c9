"""The path gates' errors per driver of a (declared edge, own pre-driver, the family's lightest and
heaviest) as markdown, from wudel's verify/paths.csv and verify/paths_predriver.csv.
Usage: python3 bench/predriver_table.py PATHS_CSV PREDRIVER_CSV"""
import csv
import statistics
import sys

paths_csv, pre_csv = sys.argv[1], sys.argv[2]
rows = {}   # (driver kind, path, fanout, vdd) -> {edge: (rel_error or None, slew text)}
vdds = set()


def vdd_of(corner):
    return float(corner.split("_")[-1].replace("v", "."))


for r in csv.DictReader(open(paths_csv)):
    v = vdd_of(r["corner"])
    vdds.add(v)
    e = float(r["rel_error"]) if r["rel_error"] else None
    rows.setdefault(("declared", r["path"], int(r["fanout"]), v), {})[r["edge"]] = (e, r["slew_ns"], "1")
for r in csv.DictReader(open(pre_csv)):
    v = vdd_of(r["corner"])
    fo = int(r["fanout"])
    dfo = int(r["driver"].rsplit("_fo", 1)[1])
    kinds = []
    if r["gated"] == "1":
        kinds.append("own")
    if dfo == 1:
        kinds.append("lightest")
    if dfo == 8:
        kinds.append("heaviest")
    e = float(r["rel_error"]) if r["rel_error"] else None
    for k in kinds:
        rows.setdefault((k, r["path"], fo, v), {})[r["edge"]] = (e, r["slew_ns"], r["reached"])

order = sorted(vdds, reverse=True)
names = {"chain": "inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF", "inv5": "five inv_1"}
titles = {"declared": "the library's declared edge", "own": "the path's own pre-driver (inv_1 at the path's fanout)",
          "lightest": "the lightest pre-driver (inv_1 at fanout 1)", "heaviest": "the heaviest pre-driver (inv_1 at fanout 8)"}
summary = []
for kind in ("declared", "own", "lightest", "heaviest"):
    keys = sorted({(p, f) for (k, p, f, v) in rows if k == kind})
    if not keys:
        continue
    print(f"\n### a driven by {titles[kind]}\n")
    print("(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is "
          "slower than the target slew (OpenSTA given the slew measured at a)\n")
    print("| path | fanout | " + " | ".join(f"{v:.2f} V" for v in order) + " |")
    print("|---|---|" + "---|" * len(order))
    errs = []
    for (p, f) in keys:
        cells = []
        for v in order:
            d = rows.get((kind, p, f, v), {})
            parts = []
            for edge in ("rise", "fall"):
                if edge not in d:
                    parts.append("–")
                    continue
                e, _, reached = d[edge]
                if e is None:
                    parts.append("flagged")
                    continue
                errs.append((abs(e), e, f"{names.get(p, p)} fo{f}, {v:.2f} V, {edge} input"))
                parts.append(f"{100 * e:+.1f}{'' if reached == '1' else '*'}")
            cells.append(" / ".join(parts))
        print(f"| {names.get(p, p)} | {f} | " + " | ".join(cells) + " |")
    if errs:
        worst = max(errs)
        med = statistics.median(a for a, _, _ in errs)
        summary.append((kind, worst, med, sum(a > 0.10 for a, _, _ in errs), sum(a > 0.05 for a, _, _ in errs), len(errs)))
print("\n| driver of a | worst | median | over 10 % | over 5 % |")
print("|---|---|---|---|---|")
for kind, worst, med, o10, o5, n in summary:
    print(f"| {titles[kind]} | {100 * worst[1]:+.1f} % ({worst[2]}) | {100 * med:.1f} % | {o10} of {n} | {o5} of {n} |")
