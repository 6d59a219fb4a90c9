"""The spread of the family's edge shapes per VDD and edge, from wudel's edges/shapes.csv.
Usage: python3 bench/edge_shapes_table.py SHAPES_CSV"""
import csv
import statistics
import sys

rows = list(csv.DictReader(open(sys.argv[1])))
groups = {}
for r in rows:
    if r["flag"]:
        continue
    groups.setdefault((float(r["vdd"]), r["edge"]), []).append(r)

flagged = [r for r in rows if r["flag"]]
print(f"{len(rows)} edges, {len(flagged)} flagged.\n")
for measure, what in (("tail", "80 → 99 %"), ("end", "99 → 99.9 %"), ("head", "1 → 20 %")):
    print(f"\n### {what} of the swing, over the 20–80 % slew\n")
    print("Family: members whose edge reached the target slew, over every slew of the corner "
          "(min … median … max, and the member at each end); declared: the library's edge over the same slews.\n")
    print("| VDD | edge | members × slews | family min | median | max | declared min … max | shortest: member at slew | longest: member at slew |")
    print("|---|---|---|---|---|---|---|---|---|")
    for (v, edge) in sorted(groups, key=lambda k: (-k[0], k[1] != "rise")):
        g = groups[(v, edge)]
        fam = [r for r in g if r["member"] != "declared" and r["reached"] == "1"]
        dec = [float(r[measure]) for r in g if r["member"] == "declared"]
        if not fam:
            continue
        vals = sorted((float(r[measure]), r["member"], r["target_slew_ns"]) for r in fam)
        med = statistics.median(x for x, _, _ in vals)
        lo, hi = vals[0], vals[-1]
        dec_text = f"{min(dec):.2f} … {max(dec):.2f}" if dec else "–"
        print(f"| {v:.2f} V | {edge} | {len(vals)} | {lo[0]:.2f} | {med:.2f} | {hi[0]:.2f} | {dec_text} | "
              f"{lo[1]} at {float(lo[2]):.4g} ns | {hi[1]} at {float(hi[2]):.4g} ns |")

# Per member, the median tail over slews and VDDs: which kinds are light and which heavy.
print("\n### Per member: median 80 → 99 % over its reached slews, per VDD (rise / fall)\n")
vdds = sorted({float(r["vdd"]) for r in rows}, reverse=True)
members = sorted({r["member"] for r in rows}, key=lambda m: (m == "declared", m))
print("| member | " + " | ".join(f"{v:.2f} V" for v in vdds) + " |")
print("|---|" + "---|" * len(vdds))
for m in members:
    cells = []
    for v in vdds:
        parts = []
        for edge in ("rise", "fall"):
            x = [float(r["tail"]) for r in groups.get((v, edge), []) if r["member"] == m and (r["reached"] == "1" or m == "declared")]
            parts.append(f"{statistics.median(x):.2f}" if x else "–")
        cells.append(" / ".join(parts))
    print(f"| {m} | " + " | ".join(cells) + " |")
