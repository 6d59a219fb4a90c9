#!/usr/bin/python3
"""Draws, from DIR/errors/points.csv (`wudel compare`), one figure per chain and edge: the measured
stage delay and each model's prediction against VDD, delay on a log scale, the models' calibration
points ringed and the VDD regions of the edge's device marked. Nominal points only (no
perturbation). Writes DIR/errors/delay_vdd_<chain>_<edge>.png; `wudel report` runs this and links
each. A failure is one line on stderr.

usage: /usr/bin/python3 scripts/plot_delay_vdd.py DIR/errors   (Debian's python3-matplotlib)
"""
import csv
import os
import sys

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError as e:
    sys.exit(f"plot_delay_vdd: cannot import matplotlib ({e}); run with Debian's /usr/bin/python3 (python3-matplotlib)")

STYLE = {
    "oracle": ("k", "-", "oracle (C V / Id(V,V), the device's own current)"),
    "oracle_sub": ("0.5", "-", "oracle calibrated at the subthreshold laws' point"),
    "shockley": ("tab:blue", "--", "square law"),
    "alpha_power": ("tab:orange", "--", "alpha-power law"),
    "subthreshold": ("tab:green", "-.", "subthreshold law"),
    "subthreshold_thesis": ("tab:red", ":", "thesis eq. 5.6 as written"),
    "thesis_restored": ("tab:purple", ":", "thesis eq. 5.4, It(VDD) restored (ours)"),
}


def number(v, what):
    try:
        return float(v)
    except ValueError:
        raise ValueError(f"{what}: not a number: {v!r}")


def draw(errors_dir, chain, edge, rows):
    measured = {}
    models = {}
    calibration = {}
    regions = {}
    for r in rows:
        v = number(r["vdd"], "vdd")
        measured[v] = number(r["measured_s"], "measured_s")
        regions[v] = r["region"]
        if r["predicted_s"]:
            models.setdefault(r["model"], {})[v] = number(r["predicted_s"], "predicted_s")
        if r["calibration"] == "true":
            calibration.setdefault(r["model"], v)
    fig, ax = plt.subplots(figsize=(7, 4.6))
    vs = sorted(measured)
    ax.plot(vs, [measured[v] for v in vs], "o", color="k", ms=6, mfc="none", label="measured (ngspice, stage 3)")
    for model in sorted(models, key=lambda m: list(STYLE).index(m) if m in STYLE else len(STYLE)):
        pts = models[model]
        xs = sorted(pts)
        color, ls, label = STYLE.get(model, ("tab:gray", "-", model))
        ax.plot(xs, [pts[x] for x in xs], ls, color=color, lw=1.3, label=label)
        if model in calibration:
            v = calibration[model]
            ax.plot([v], [measured[v]], "s", color=color, ms=9, mfc="none")
    # Region boundaries: midway between neighbouring VDDs of different regions.
    for a, b in zip(vs, vs[1:]):
        if regions[a] != regions[b]:
            ax.axvline(0.5 * (a + b), color="0.6", lw=0.8, ls=":")
    for v in vs:
        ax.annotate(regions[v], (v, 0.01), xycoords=("data", "axes fraction"), fontsize=6, ha="center", va="bottom",
                    color="0.4", rotation=90)
    ax.set_yscale("log")
    lo = min(measured.values())
    hi = max(measured.values())
    ax.set_ylim(lo / 30, hi * 30)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel(f"stage delay, {'tPHL (output falling)' if edge == 'fall' else 'tPLH (output rising)'} (s)")
    ax.set_title(f"{chain} chain, {edge} edge: measured and predicted delay (squares: calibration points)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    out = os.path.join(errors_dir, f"delay_vdd_{chain}_{edge}.png")
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = os.path.join(sys.argv[1], "points.csv")
    if not os.path.isfile(path):
        sys.exit(f"plot_delay_vdd: no {path}")
    groups = {}
    try:
        with open(path, newline="") as f:
            for r in csv.DictReader(f):
                if r["perturbation"] == "":
                    groups.setdefault((r["chain"], r["edge"]), []).append(r)
        if not groups:
            sys.exit(f"plot_delay_vdd: {path} has no nominal points")
        for (chain, edge), rows in sorted(groups.items()):
            print("plot_delay_vdd: " + draw(sys.argv[1], chain, edge, rows))
    except KeyError as e:
        sys.exit(f"plot_delay_vdd: {path}: no column {e}")
    except (ValueError, OSError) as e:
        sys.exit(f"plot_delay_vdd: {path}: {e}")


if __name__ == "__main__":
    main()
