#!/usr/bin/env bash
# ngspice CPU per point of each kind of deck, before and after the issue "The main job end to end",
# measured in this one run on this machine: the code at BASE (default 281b778, the last commit
# before it) is built from a git worktree beside this checkout's, and both run the same job
# (bench/point_cost.yaml: char, mc, device + compare) from a cold --out and cache each, one after
# the other on the same workers. From each run's calls.csv, per kind (the label's first word:
# nldm, mc, chain, ...): ngspice CPU over the points those decks measured, old / new, and the
# goal where the issue sets one (NLDM decks 4x; the CI set's absolute figure, 0.061 s a point, is
# read off the CI run's calls.csv: .ci/run prints it). The tables of both runs are compared too
# (worst relative difference per table kind), since a cheaper deck must measure the same thing.
# About 25 minutes on 8 workers. Usage: bash bench/point_cost.sh  (BASE=rev, BENCH_OUT=folder,
# JOBS=n, WUDEL=path of the new build)
set -euo pipefail
cd "$(dirname "$0")/.."
here=$PWD
base=${BASE:-281b778}
out=${BENCH_OUT:-out/bench-point-cost}
jobs=${JOBS:-$(nproc)}
wudel=${WUDEL:-./build/wudel}
[ -x "$wudel" ] || { echo "bench: $wudel not built (bash scripts/setup.sh)" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"
out=$(cd "$out" && pwd)
export WUDEL_PROGRESS=0

# The old code: its own sources and templates (a binary reads its templates from its source tree).
git worktree remove --force "$out/base-src" 2>/dev/null || true
git worktree add --detach -q "$out/base-src" "$base"
trap 'git -C "$here" worktree remove --force "$out/base-src" 2>/dev/null || true' EXIT
cmake -S "$out/base-src" -B "$out/base-build" -DCMAKE_BUILD_TYPE=Release > "$out/base-build.log" 2>&1
cmake --build "$out/base-build" --target wudel -j "$jobs" >> "$out/base-build.log" 2>&1 ||
  { echo "bench: the code at $base did not build, see $out/base-build.log" >&2; exit 1; }

run() {  # $1 = name, $2 = wudel binary: the job's four subcommands from a cold out and cache
  local name=$1 bin=$2
  for sub in char mc device compare; do
    "$bin" "$sub" --config bench/point_cost.yaml --out "$out/$name" --jobs "$jobs" >> "$out/$name.log" 2>&1 ||
      { echo "bench: wudel $sub ($name) failed, see $out/$name.log" >&2; exit 1; }
  done
}
run old "$out/base-build/wudel"
run new "$wudel"

# Per kind: decks, points, CPU (s) of a calls.csv.
kinds() {
  awk -F, 'NR > 1 {split($1, w, " "); k = w[1]; if (k == "driver" || k == "pin-cap-eff" || k == "pin-cap+leakage") k = $1;
                   sub(/ tt_.*| sky130.*/, "", k); n[k]++; p[k] += $3; c[k] += $4}
           END {for (k in n) printf "%s,%d,%d,%.3f\n", k, n[k], p[k], c[k]}' "$1" | sort
}
kinds "$out/old/calls.csv" > "$out/old.kinds"
kinds "$out/new/calls.csv" > "$out/new.kinds"
echo "ngspice CPU per point, code at $base (old) and this checkout (new), same job, $jobs workers:"
printf "  %-18s %7s %7s %11s %11s %9s  %s\n" kind decks points "old s/pt" "new s/pt" old/new goal
join -t, "$out/old.kinds" "$out/new.kinds" | awk -F, '{
  goal = ($1 == "nldm") ? ">= 4x" : "";
  printf "  %-18s %7d %7d %11.4f %11.4f %8.2fx  %s\n", $1, $5, $6, $4 / $3, $7 / $6, ($4 / $3) / ($7 / $6), goal}'
awk -F, '{c += $4} END {printf "  all decks: old %.0f s CPU", c}' "$out/old.kinds"
awk -F, '{c += $4} END {printf ", new %.0f s CPU\n", c}' "$out/new.kinds"

# The same tables? Worst relative difference per table kind over the points both measured.
python3 - "$out/old/char/tables.csv" "$out/new/char/tables.csv" <<'EOF'
import csv, sys
def load(p):
    return {tuple(r[k] for k in ("cell", "corner", "related_pin", "pin", "when", "table", "i1", "i2")): r
            for r in csv.DictReader(open(p))}
a, b = load(sys.argv[1]), load(sys.argv[2])
worst = {}
for k, rb in b.items():
    ra = a.get(k)
    if not ra or ra["flag"] or rb["flag"] or not ra["value"] or not rb["value"]:
        continue
    va, vb = float(ra["value"]), float(rb["value"])
    e = abs(vb - va) / abs(va) if va else 0.0
    if e >= worst.get(k[5], (0, None))[0]:
        worst[k[5]] = (e, k)
print("tables, new against old (worst |relative difference| per table kind):")
for t, (e, k) in sorted(worst.items()):
    print(f"  {t:18s} {100 * e:7.2f} %  ({k[0].replace('sky130_fd_sc_hd__', '')} {k[1]} {k[2]}->{k[3]} [{k[6]}][{k[7]}])")
print("flagged points: old %d, new %d" % (sum(1 for r in a.values() if r["flag"]), sum(1 for r in b.values() if r["flag"])))
EOF
