#!/usr/bin/python3
"""Delay distributions from `wudel mc`: histograms of every sample's cell_rise and cell_fall at the
middle slew and load of the first arc, one panel per cell (rows) and corner (columns).
`wudel report` runs this; a failure is one line on stderr.

usage: /usr/bin/python3 scripts/plot_mc.py OUT/mc/samples OUT/mc/delay_distributions.png   (Debian's python3-matplotlib)
"""
import csv
import glob
import math
import os
import sys

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
except ImportError as e:
    sys.exit(f"plot_mc: cannot import matplotlib ({e}); run with Debian's /usr/bin/python3 (python3-matplotlib)")

DELAYS = ("cell_rise", "cell_fall")


def read(src):
    rows = []
    for path in sorted(glob.glob(os.path.join(src, "*.csv"))):
        try:
            with open(path, newline="") as f:
                for r in csv.DictReader(f):
                    if r["quantity"] not in DELAYS:
                        continue
                    v = float(r["value_ns"])
                    if math.isfinite(v) and v > 0:
                        rows.append(dict(r, value=v, slew=float(r["slew_ns"]), load=float(r["load_pf"])))
        except KeyError as e:
            sys.exit(f"plot_mc: {path}: no column {e}")
        except (ValueError, OSError) as e:
            sys.exit(f"plot_mc: {path}: {e}")
    return rows


def vdd_of(corner):
    # Corner names end in the VDD as the kit writes it: tt_025C_1v80.
    try:
        return float(corner.rsplit("_", 1)[1].replace("v", "."))
    except (IndexError, ValueError):
        return 0.0


def panel(ax, sel):
    pin = sel[0]["related_pin"]
    slews = sorted({r["slew"] for r in sel})
    loads = sorted({r["load"] for r in sel})
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    values = {q: [r["value"] for r in sel if r["quantity"] == q and r["related_pin"] == pin
                  and r["slew"] == slew and r["load"] == load] for q in DELAYS}
    every = [v for vs in values.values() for v in vs]
    if not every:
        ax.text(0.5, 0.5, "no samples at the middle point", ha="center", transform=ax.transAxes)
        return
    # Subthreshold spreads are lognormal over decades: log bins there, linear ones otherwise.
    lo, hi = min(every), max(every)
    logx = hi / lo > 4
    bins = np.geomspace(lo, hi, 31) if logx else 30
    for q, vs in values.items():
        if vs:
            ax.hist(vs, bins=bins, alpha=0.6, label=f"{q} ({len(vs)})")
    if logx:
        ax.set_xscale("log")
    ax.set_title(f"{sel[0]['cell'].split('__')[-1]} {pin}->{sel[0]['pin']} {sel[0]['corner']}\n"
                 f"slew {slew:g} ns, load {load:g} pF", fontsize=8)
    ax.set_xlabel("delay (ns)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    src, png = sys.argv[1], sys.argv[2]
    rows = read(src)
    if not rows:
        sys.exit(f"plot_mc: no measured cell_rise/cell_fall samples under {src}")
    cells = sorted({r["cell"] for r in rows})
    corners = sorted({r["corner"] for r in rows}, key=lambda c: (-vdd_of(c), c))
    fig, axes = plt.subplots(len(cells), len(corners), figsize=(4 * len(corners), 1 + 3 * len(cells)), squeeze=False)
    for i, cell in enumerate(cells):
        for j, corner in enumerate(corners):
            sel = [r for r in rows if r["cell"] == cell and r["corner"] == corner]
            if sel:
                panel(axes[i][j], sel)
            else:
                axes[i][j].set_axis_off()
    fig.suptitle("Monte Carlo (local mismatch) delay distributions, wudel mc", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print("plot_mc: " + png)


if __name__ == "__main__":
    main()
