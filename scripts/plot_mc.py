#!/usr/bin/env python3
"""Delay distributions from `wudel mc`: histograms of every sample of inv_1 and nand3_2 per VDD.
usage: plot_mc.py OUT/mc/samples OUT/mc/delay_distributions.png"""
import csv, glob, os, sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

src, png = sys.argv[1], sys.argv[2]
rows = []
for f in sorted(glob.glob(os.path.join(src, "*.csv"))):
    with open(f) as fh:
        rows += [r for r in csv.DictReader(fh) if r["quantity"] in ("cell_rise", "cell_fall")]
cells = [c for c in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_2") if any(r["cell"] == c for r in rows)]
corners = sorted({r["corner"] for r in rows}, reverse=True)
fig, axes = plt.subplots(len(cells), len(corners), figsize=(4 * len(corners), 3 * len(cells)), squeeze=False)
for i, cell in enumerate(cells):
    for j, corner in enumerate(corners):
        sel = [r for r in rows if r["cell"] == cell and r["corner"] == corner]
        if not sel:
            continue
        # The middle grid point of the first arc: one slew and load per panel.
        slews = sorted({float(r["slew_ns"]) for r in sel}); loads = sorted({float(r["load_pf"]) for r in sel})
        pin = sel[0]["related_pin"]
        ax = axes[i][j]
        for q in ("cell_rise", "cell_fall"):
            v = [float(r["value_ns"]) for r in sel if r["quantity"] == q and r["related_pin"] == pin
                 and float(r["slew_ns"]) == slews[len(slews) // 2] and float(r["load_pf"]) == loads[len(loads) // 2]]
            ax.hist(v, bins=25, alpha=0.6, label=q)
        ax.set_title(f"{cell.split('__')[1]} {pin} {corner}", fontsize=9)
        ax.set_xlabel("delay (ns)")
        ax.legend(fontsize=7)
fig.tight_layout()
fig.savefig(png, dpi=110)
