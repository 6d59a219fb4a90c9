#!/usr/bin/python3
"""Draws DIR/energy/energy.csv (from `wudel energy`) as DIR/energy/energy.png: energy per operation
against VDD per cell (log scale), its dynamic and leakage parts, and the minimum marked.
`wudel report` runs this; a failure is one line on stderr.

usage: /usr/bin/python3 scripts/plot_energy.py DIR/energy   (Debian's python3-matplotlib)
"""
import csv
import os
import sys

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError as e:
    sys.exit(f"plot_energy: cannot import matplotlib ({e}); run with Debian's /usr/bin/python3 (python3-matplotlib)")

ACTIVITY = 0.1  # as wudel energy states it (src/wudel/energy/CellEnergy.h)


def read(path):
    series = {}
    with open(path, newline="") as f:
        for row in csv.DictReader(f):
            if row["flag"]:
                continue
            key = (row["cell"], row["process"], row["temp_c"])
            series.setdefault(key, []).append(row)
    return series


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = os.path.join(sys.argv[1], "energy.csv")
    try:
        draw(read(path), path)
    except KeyError as e:
        sys.exit(f"plot_energy: {path}: no column {e}")
    except (ValueError, OSError) as e:
        sys.exit(f"plot_energy: {path}: {e}")


def draw(series, path):
    if not series:
        sys.exit("plot_energy: no measured rows in " + path)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 8), sharex=True)
    for (cell, proc, temp), rows in sorted(series.items()):
        rows.sort(key=lambda r: float(r["vdd"]))
        v = [float(r["vdd"]) for r in rows]
        eop = [float(r["energy_per_op_fj"]) for r in rows]
        dyn = [ACTIVITY * float(r["energy_per_transition_fj"]) for r in rows]
        leak = [float(r["leakage_nw"]) * float(r["cycle_ns"]) * 1e-3 for r in rows]  # nW x ns = 1e-3 fJ
        label = f"{cell} {proc} {temp}C"
        line, = top.plot(v, eop, "o-", label=label)
        k = eop.index(min(eop))
        top.plot([v[k]], [eop[k]], "*", markersize=14, color=line.get_color())
        bottom.plot(v, dyn, "o-", color=line.get_color(), label=label + " dynamic")
        bottom.plot(v, leak, "s--", color=line.get_color(), label=label + " leakage")
    top.set_yscale("log")
    top.set_ylabel("energy per operation (fJ)")
    top.set_title(f"E_op = {ACTIVITY} x E_transition + P_leak x 20 delays (star: minimum)")
    top.legend(fontsize=7)
    bottom.set_yscale("log")
    bottom.set_xlabel("VDD (V)")
    bottom.set_ylabel("part of E_op (fJ)")
    bottom.legend(fontsize=6, ncol=2)
    out = os.path.join(sys.argv[1], "energy.png")
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    print("plot_energy: " + out)


if __name__ == "__main__":
    main()
