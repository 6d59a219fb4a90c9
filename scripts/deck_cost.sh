#!/usr/bin/env bash
# What a run's ngspice decks cost, from its calls.csv (one row per ngspice process: label, attempt,
# points, cpu_s, wall_s, start): per kind of deck (the label's first word: nldm, mc, chain, ...)
# the processes, points measured, ngspice CPU and CPU per point, as a Markdown table; then the
# NLDM decks' CPU per table point, the figure the issue "The main job end to end" sets a goal for
# (configs/spec.yaml, bounds.nldm_cpu_per_point_s, on the CI set). Usage: bash scripts/deck_cost.sh OUT/calls.csv
set -euo pipefail
calls=${1:?usage: deck_cost.sh OUT/calls.csv}
[ -r "$calls" ] || { echo "deck_cost: no $calls" >&2; exit 1; }
spec="$(dirname "$0")/../configs/spec.yaml"
goal=$(awk '/^[[:space:]]+nldm_cpu_per_point_s:/ { print $2 }' "$spec")
[[ $goal =~ ^[0-9.]+$ ]] || { echo "deck_cost: no bounds.nldm_cpu_per_point_s in $spec" >&2; exit 1; }
echo "| deck kind | processes | retries | points | ngspice CPU (s) | CPU per point (s) |"
echo "|---|---|---|---|---|---|"
awk -F, 'NR > 1 {
    split($1, w, " "); k = w[1]
    if (k == "pin" || k == "driver" || k == "pocv") k = w[1] " " w[2]
    n[k]++; if ($2 != 0) r[k]++; p[k] += $3; c[k] += $4; tc += $4; tn++
  }
  END {
    for (k in n) printf "| %s | %d | %d | %d | %.1f | %.4f |\n", k, n[k], r[k] + 0, p[k], c[k], p[k] ? c[k] / p[k] : 0
    printf "| all | %d | | | %.1f | |\n", tn, tc
  }' "$calls" | sort -t'|' -k2,2
# No NLDM point in the calls is no figure: it fails, rather than printing nothing.
awk -F, -v goal="$goal" 'NR > 1 && $1 ~ /^nldm / {p += $3; c += $4}
  END {
    if (!p) { print "deck_cost: no NLDM deck points in " FILENAME ": no CPU per table point" > "/dev/stderr"; exit 1 }
    printf "\nNLDM decks: %.4f s of ngspice CPU per table point (%.1f s over %d points; goal <= %s s on the CI set)\n", c / p, c, p, goal
  }' "$calls"
