#!/usr/bin/env bash
# CI's reading of the proof: every check that fails in verify/summary.csv must be a row of UNMET.md
# (named in that row's `check` column, in backquotes); otherwise this exits 1. A listed check that
# passes now is printed, so that its row can go. An accuracy gate (against the kit's shipped tables,
# at points the tables never saw, on timed paths, on the statistical path) may never be listed: a
# miss there fails CI, and the cell, arc or corner that misses leaves the written library instead.
# usage: scripts/unmet_check.sh OUT/verify/summary.csv [UNMET.md]
set -euo pipefail
summary=${1:?usage: unmet_check.sh OUT/verify/summary.csv [UNMET.md]}
unmet=${2:-UNMET.md}
[ -f "$summary" ] || { echo "unmet: no $summary: the proof did not run" >&2; exit 1; }
[ -f "$unmet" ] || { echo "unmet: no $unmet" >&2; exit 1; }
[ "$(head -n 1 "$summary")" = "name,figure,bound,pass" ] || { echo "unmet: $summary: not a summary (header)" >&2; exit 1; }

# Check names of UNMET.md: the backquoted words of the second column of its table rows (an escaped
# bar, \|, inside a cell is not a column).
listed=$(awk -F'|' '/^\|/ { gsub(/\\\|/, ""); print $3 }' "$unmet" | grep -o '`[^`]*`' | tr -d '`' | sort -u || true)
is_listed() { grep -qxF -- "$1" <<<"$listed"; }

# The accuracy gates' families (check-name prefixes of verify/summary.csv).
accuracy='^(char_shipped|heldout|path4|paths|mult4_path|pocv)_'
refused=0
for name in $listed; do
  if [[ $name =~ $accuracy ]]; then
    echo "unmet: $unmet lists the accuracy gate $name: a missed accuracy gate fails CI, it never stands on the list" >&2
    refused=$((refused + 1))
  fi
done
[ "$refused" -eq 0 ] || exit 1

unlisted=0
while IFS=, read -r name figure bound pass; do
  case "$pass" in
    false)
      if is_listed "$name"; then
        echo "unmet: failing, listed in $unmet: $name ($figure against $bound)"
      else
        echo "unmet: FAILING CHECK not in $unmet: $name ($figure against $bound)"
        unlisted=$((unlisted + 1))
      fi ;;
    true)
      if is_listed "$name"; then echo "unmet: passes now, its row in $unmet can go: $name ($figure against $bound)"; fi ;;
    *) echo "unmet: $summary: malformed row: $name,$figure,$bound,$pass" >&2; exit 1 ;;
  esac
done < <(tail -n +2 "$summary")
for name in $listed; do
  awk -F, -v n="$name" '$1 == n { found = 1 } END { exit !found }' "$summary" ||
    echo "unmet: listed check not in this run's summary: $name"
done
if [ "$unlisted" -gt 0 ]; then
  echo "unmet: $unlisted failing check(s) not in $unmet" >&2
  exit 1
fi
