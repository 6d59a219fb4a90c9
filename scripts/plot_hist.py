#!/usr/bin/python3
"""Draws DIR/errors/hist_<model>.csv (from `wudel compare`) as hist_<model>.png beside each CSV.

usage: scripts/plot_hist.py DIR/errors   (Debian python3 with python3-matplotlib from scripts/setup.sh)
"""
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    files = sorted(glob.glob(os.path.join(sys.argv[1], "hist_*.csv")))
    if not files:
        sys.exit("plot_hist: no hist_*.csv under " + sys.argv[1])
    for path in files:
        groups = {}
        with open(path) as f:
            for row in csv.DictReader(f):
                groups.setdefault((row["edge"], row["region"]), []).append(row)
        if not groups:
            continue
        fig, axes = plt.subplots(len(groups), 1, figsize=(8, 2.2 * len(groups)), squeeze=False)
        for ax, ((edge, region), rows) in zip(axes[:, 0], sorted(groups.items())):
            labels = [f"{r['rel_error_lo']}..{r['rel_error_hi']}" for r in rows]
            ax.bar(range(len(rows)), [int(r["count"]) for r in rows])
            ax.set_xticks(range(len(rows)))
            ax.set_xticklabels(labels, rotation=90, fontsize=6)
            ax.set_ylabel("points")
            ax.set_title(f"{rows[0]['model']}  {edge}  {region}: (predicted - measured) / measured", fontsize=8)
        fig.tight_layout()
        out = path[:-4] + ".png"
        fig.savefig(out, dpi=110)
        plt.close(fig)
        print(out)


if __name__ == "__main__":
    main()
