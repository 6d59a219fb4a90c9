#!/usr/bin/env bash
# The shipped-corner comparison of a run on extracted netlists, plain and extracted side by side, as
# Markdown: per corner, cell and table the worst arc's median |error| against the kit's table (its
# sign: slow or fast), for the kit's schematic netlist (gated at the spec's shipped_median_plain) and
# for the extraction (judged against shipped_median_extracted), from OUT/char/shipped_compare.csv;
# then each extracted cell's sign-off from OUT/extract/lvs.csv.
# Usage: bash scripts/shipped_side_by_side.sh OUT
set -euo pipefail
out=${1:?usage: shipped_side_by_side.sh OUT}
cmp="$out/char/shipped_compare.csv"
lvs="$out/extract/lvs.csv"
[ -r "$cmp" ] || { echo "side_by_side: no $cmp" >&2; exit 1; }
[ -r "$lvs" ] || { echo "side_by_side: no $lvs: not a run on extracted netlists" >&2; exit 1; }
head -1 "$cmp" | grep -q '^netlist,corner,cell,table,worst_arc_median_rel_error,worst_arc,worst_arc_median_signed_rel_error,' ||
  { echo "side_by_side: $cmp: not a comparison with a netlist column" >&2; exit 1; }
echo "| corner | cell | table | plain: worst arc, median \\|error\\| | extracted: worst arc, median \\|error\\| | extracted within its bound |"
echo "|---|---|---|---|---|---|"
awk -F, 'NR > 1 {
    key = $2 "|" $3 "|" $4
    if (!(key in seen)) { seen[key] = 1; order[++n] = key }
    side = ($7 >= 0) ? "slow" : "fast"
    text[key, $1] = sprintf("%s %.1f %% %s", $6, 100 * $5, side)
    if ($1 == "extracted") { bound[key] = $11; pass[key] = $12 }
  }
  END {
    if (!n) { print "side_by_side: no rows" > "/dev/stderr"; exit 1 }
    for (i = 1; i <= n; ++i) {
      k = order[i]; split(k, p, "|")
      if (!((k, "plain") in text) || !((k, "extracted") in text)) { print "side_by_side: " k ": plain or extracted missing" > "/dev/stderr"; bad = 1; continue }
      printf "| %s | %s | %s | %s | %s | %s (%.0f %%) |\n", p[1], p[2], p[3], text[k, "plain"], text[k, "extracted"],
             pass[k] == "true" ? "yes" : "no", 100 * bound[k]
    }
    exit bad
  }' "$cmp"
echo
echo "| cell | port order differences | Netgen | devices (layout / schematic, parallel fingers merged) |"
echo "|---|---|---|---|"
awk -F, 'NR > 1 { printf "| %s | %s | %s | %s / %s |\n", $1, $3, ($4 == "true" && $5 == "true") ? "match" : "MISMATCH", $6, $7 }' "$lvs"
