#!/usr/bin/python3
"""Draws DIR/errors/hist_<model>.csv (from `wudel compare`) as hist_<model>.png beside each CSV;
a CSV with no rows gets no PNG. `wudel report` runs this; a failure is one line on stderr.

usage: /usr/bin/python3 scripts/plot_hist.py DIR/errors   (Debian's python3-matplotlib)
"""
import csv
import glob
import os
import sys

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError as e:
    sys.exit(f"plot_hist: cannot import matplotlib ({e}); run with Debian's /usr/bin/python3 (python3-matplotlib)")


REGIONS = {"sub": "subthreshold", "near": "near threshold", "super": "superthreshold"}
ORDER = list(REGIONS)


def panel_order(item):
    edge, region = item[0]
    return (edge, ORDER.index(region) if region in ORDER else len(ORDER), region)


def bin_label(lo, hi):
    # The bins are fractions; percent reads better on a crowded axis.
    def pct(v):
        return "inf" if v in ("inf", "+inf") else f"{100 * float(v):g}"
    return f"{pct(lo)}..{pct(hi)}"


def draw(path):
    groups = {}
    with open(path, newline="") as f:
        for row in csv.DictReader(f):
            groups.setdefault((row["edge"], row["region"]), []).append(row)
    if not groups:
        return None
    fig, axes = plt.subplots(len(groups), 1, figsize=(8, 1.2 + 2.2 * len(groups)), squeeze=False)
    model = next(iter(groups.values()))[0]["model"]
    for ax, ((edge, region), rows) in zip(axes[:, 0], sorted(groups.items(), key=panel_order)):
        counts = [int(r["count"]) for r in rows]
        ax.bar(range(len(rows)), counts)
        ax.set_xticks(range(len(rows)))
        ax.set_xticklabels([bin_label(r["rel_error_lo"], r["rel_error_hi"]) for r in rows], rotation=90, fontsize=6)
        ax.set_ylabel("points")
        ax.set_title(f"{edge} edge, {REGIONS.get(region, region)}: {sum(counts)} points", fontsize=8)
    axes[-1, 0].set_xlabel("relative error (predicted - measured) / measured (%)")
    fig.suptitle(f"{model}: chain delay error against ngspice (wudel compare)", fontsize=10)
    fig.tight_layout()
    out = path[:-4] + ".png"
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    files = sorted(glob.glob(os.path.join(sys.argv[1], "hist_*.csv")))
    if not files:
        sys.exit("plot_hist: no hist_*.csv under " + sys.argv[1])
    for path in files:
        try:
            out = draw(path)
        except KeyError as e:
            sys.exit(f"plot_hist: {path}: no column {e}")
        except (ValueError, OSError) as e:
            sys.exit(f"plot_hist: {path}: {e}")
        if out:
            print("plot_hist: " + out)


if __name__ == "__main__":
    main()
