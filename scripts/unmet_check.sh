#!/usr/bin/env bash
# CI's reading of the proof. Every row of verify/summary.csv is judged here from its own figure,
# bound and comparison (le: figure <= bound, ge, gt; written by src/wudel/verify/Summary.cpp), not
# from its pass column: a row that does not parse, a pass column that disagrees with the figure, a
# summary with no rows and a summary that lacks a family its configuration must produce
# (verify/families.csv, written by `wudel verify` from the configuration before any check runs)
# each exit 1 with the reason. A check that fails must be a row of UNMET.md (named in that row's
# `check` column, in backquotes), and a check UNMET.md names must be in the run; otherwise this
# exits 1. A listed check that passes now is printed, so that its row can go. An accuracy gate
# (against the kit's shipped tables, at points the tables never saw, on timed paths, on the
# statistical path) may never be listed: a miss there fails CI, and the cell, arc or corner that
# misses leaves the written library instead.
# usage: scripts/unmet_check.sh OUT/verify/summary.csv [UNMET.md]
set -euo pipefail
summary=${1:?usage: unmet_check.sh OUT/verify/summary.csv [UNMET.md]}
unmet=${2:-UNMET.md}
families="$(dirname "$summary")/families.csv"
[ -f "$summary" ] || { echo "unmet: no $summary: the proof did not run" >&2; exit 1; }
[ -f "$unmet" ] || { echo "unmet: no $unmet" >&2; exit 1; }
[ -f "$families" ] || { echo "unmet: no $families: wudel verify did not say which families its configuration must produce" >&2; exit 1; }

# Check names of UNMET.md: the backquoted words of the second column of its table rows (an escaped
# bar, \|, inside a cell is not a column).
listed=$(awk -F'|' '/^\|/ { gsub(/\\\|/, ""); print $3 }' "$unmet" | grep -o '`[^`]*`' | tr -d '`' | sort -u || true)

# The accuracy gates' families (check-name prefixes of verify/summary.csv). The independent check
# of the written entries is one, LVF included (the libraries carry what it judges), and so is the
# Monte Carlo's nominal against the tables. The LVS sign-off of extracted netlists (lvs_) stands with
# them: a netlist that fails LVS is no netlist of the cell, whatever its tables measure.
accuracy='^(char_shipped|heldout|path4|paths|mult4_path|pocv|independent|lvf_nominal|lvs)_'
refused=0
for name in $listed; do
  if [[ $name =~ $accuracy ]]; then
    echo "unmet: $unmet lists the accuracy gate $name: a missed accuracy gate fails CI, it never stands on the list" >&2
    refused=$((refused + 1))
  fi
done
[ "$refused" -eq 0 ] || exit 1

# One pass over the summary, then over the families. A number is a plain decimal or E notation:
# nan, inf, hex and an empty field are not figures.
awk -F, -v listed="$listed" -v summary="$summary" -v families="$families" -v unmet="$unmet" '
  BEGIN {
    num = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    n = split(listed, l, "\n")
    for (i = 1; i <= n; ++i) if (l[i] != "") isListed[l[i]] = 1
    broken = 0; unlisted = 0; rows = 0; missingFamilies = 0
  }
  FILENAME == summary && FNR == 1 {
    header = 1
    if ($0 != "name,figure,bound,comparison,pass") {
      print "unmet: " summary ": not a summary (header \"" $0 "\")" > "/dev/stderr"; broken = 1; exit
    }
    next
  }
  FILENAME == summary {
    if (NF != 5 || $1 == "" || $2 !~ num || $3 !~ num || $4 !~ /^(le|ge|gt)$/ || $5 !~ /^(true|false)$/) {
      print "unmet: " summary " line " FNR " does not parse: \"" $0 "\"" > "/dev/stderr"; ++broken; next
    }
    if ($1 in seen) { print "unmet: " summary ": " $1 " written twice" > "/dev/stderr"; ++broken; next }
    seen[$1] = 1; names[++rows] = $1
    f = $2 + 0; b = $3 + 0
    ok = ($4 == "le") ? (f <= b) : ($4 == "ge") ? (f >= b) : (f > b)
    if ((ok ? "true" : "false") != $5) {
      print "unmet: " $1 ": pass column says " $5 ", but " $2 " " $4 " " $3 " is " (ok ? "true" : "false") > "/dev/stderr"
      ++broken; next
    }
    if (!ok) {
      if ($1 in isListed) print "unmet: failing, listed in " unmet ": " $1 " (" $2 " against " $3 ")"
      else { print "unmet: FAILING CHECK not in " unmet ": " $1 " (" $2 " against " $3 ")"; ++unlisted }
    } else if ($1 in isListed) print "unmet: passes now, its row in " unmet " can go: " $1 " (" $2 " against " $3 ")"
    next
  }
  FILENAME == families && FNR == 1 {
    if ($0 != "family,corner,prefix") { print "unmet: " families ": not a families list (header \"" $0 "\")" > "/dev/stderr"; broken = 1; exit }
    next
  }
  FILENAME == families {
    if (NF != 3 || $1 == "" || $3 == "") { print "unmet: " families " line " FNR " does not parse: \"" $0 "\"" > "/dev/stderr"; ++broken; next }
    ++expected
    found = 0
    for (i = 1; i <= rows && !found; ++i) found = names[i] == $3 || index(names[i], $3 "_") == 1
    if (!found) {
      print "unmet: the summary lacks the family " $1 (($2 != "") ? " at " $2 : "") ": no row " $3 " or " $3 "_*" > "/dev/stderr"
      ++missingFamilies
    }
  }
  END {
    if (broken) exit 1
    if (!header) { print "unmet: " summary " is empty: the proof did not run" > "/dev/stderr"; exit 1 }
    if (rows == 0) { print "unmet: " summary " holds no rows: the proof did not run" > "/dev/stderr"; exit 1 }
    if (!expected) { print "unmet: " families " names no family" > "/dev/stderr"; exit 1 }
    absent = 0
    for (name in isListed) if (!(name in seen)) { print "unmet: listed in " unmet ", not in this run: " name > "/dev/stderr"; ++absent }
    if (missingFamilies) print "unmet: " missingFamilies " expected famil" (missingFamilies > 1 ? "ies" : "y") " missing from " summary > "/dev/stderr"
    if (unlisted) print "unmet: " unlisted " failing check(s) not in " unmet > "/dev/stderr"
    if (absent) print "unmet: " absent " listed check(s) not in this run: a check on the list must run" > "/dev/stderr"
    exit (missingFamilies || unlisted || absent) ? 1 : 0
  }
' "$summary" "$families"
