#!/usr/bin/env bash
# Issue 9's performance figures, all measured in this one run on this machine:
#   set-up share : CPU of loading the models (a deck that only loads them, measured here) x decks,
#                  over all ngspice CPU of the NLDM job; beside it the same job one point per deck
#   speed-up     : cold wall time with 1 worker over cold wall time with 2 workers
#   cached rerun : wall time of a rerun on the warm cache over the cold run's
#   per point    : cold wall time (2 workers) per characterised table point
# Each measurement has its own --out and cache folder, so cold runs are cold. About 12 minutes.
# Usage: bash bench/run.sh   (WUDEL=path/to/wudel, BENCH_OUT=folder, BENCH_CONFIG=job; defaults
# build/wudel, out/bench, bench/nldm_13x13.yaml: the grid the configurations use; bench/nldm_7x7.yaml
# is the same job on the shipped 7x7 index, half the points per deck)
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
wudel=${WUDEL:-./build/wudel}
cfg=${BENCH_CONFIG:-bench/nldm_13x13.yaml}
out=${BENCH_OUT:-out/bench}
[ -x "$wudel" ] || { echo "bench: $wudel not built (bash scripts/setup.sh)" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out/setup"
export WUDEL_PROGRESS=0

lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
net=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$out/setup/.spiceinit"
render() {  # $1 = loads list: the inv_1 deck of bench/deck_cost.sh
  sed -e "s#{{COMBINED_LIB}}#$lib#; s#{{CELL_NETLIST}}#$net#; s/{{OPTIONS}}/reltol=1e-3/; s/{{VDD}}/1.8/g; s/{{LOADS}}/$1/; s/{{MAXSTEP_DIVISOR}}/1/" \
    tests/cases/decks/inv_loads.sp
}
# The allocator wudel gives ngspice (spice/NgspiceProcess.cpp): jemalloc where installed.
jemalloc=""
if [ "${WUDEL_NGSPICE_MALLOC:-}" != system ]; then
  for p in /usr/lib/x86_64-linux-gnu/libjemalloc.so.2 /usr/lib/aarch64-linux-gnu/libjemalloc.so.2 /usr/lib64/libjemalloc.so.2 /usr/lib/libjemalloc.so.2; do
    [ -r "$p" ] && { jemalloc=$p; break; }
  done
fi
cpu() {  # user+sys seconds of ngspice on deck $1 in $out/setup; $2 = allocator to preload ("" = glibc)
  local pre=${2-$jemalloc}
  ( cd "$out/setup" && /usr/bin/time -f '%U %S' -o time.txt env OMP_NUM_THREADS=1 ${pre:+LD_PRELOAD=$pre} ngspice -b "$1" > log.txt 2>&1 )
  awk '{printf "%.3f\n", $1 + $2}' "$out/setup/time.txt"
}
now() { date +%s.%N; }

# 1. Deck set-up: a deck that loads combined/sky130.lib.spice and the cell netlist and runs one op
#    (median of three).
render "1f" | sed '/^.control/,/^.endc/d' | sed 's/^.end$/.op\n.end/' > "$out/setup/setup.sp"
setup=$(for r in 1 2 3; do cpu setup.sp; done | sort -n | sed -n 2p)
setup_glibc=$(for r in 1 2 3; do cpu setup.sp ""; done | sort -n | sed -n 2p)

# 2-4. The NLDM job: cold with 1 worker, cold with 2 workers, then again on the 2-worker cache.
job() {  # $1 = name, $2 = workers; prints wall seconds; the engine's stats line goes to $out/$1.err
  local t0 t1
  t0=$(now)
  "$wudel" char --config "$cfg" --out "$out/$1" --jobs "$2" > "$out/$1.out" 2> "$out/$1.err" ||
    { echo "bench: wudel char ($1) failed: $(tail -1 "$out/$1.err")" >&2; exit 1; }
  t1=$(now)
  awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.2f\n", b - a}'
}
stat() {  # $1 = run, $2 = field name in the stats line ("ngspice calls", ...)
  grep '^wudel char: ' "$out/$1.err" | tail -1 | tr ',' '\n' | grep " $2\$" | awk '{print $1}'
}
cold1=$(job cold1 1)
cold2=$(job cold2 2)
cp -r "$out/cold2" "$out/warm"
rm -rf "$out/warm/lib" "$out/warm/char" "$out/warm/verify"
warm=$(job warm 2)
cmp -s "$out/cold1/char/tables.csv" "$out/cold2/char/tables.csv" || { echo "bench: 1- and 2-worker tables differ" >&2; exit 1; }
cmp -s "$out/cold2/char/tables.csv" "$out/warm/char/tables.csv" || { echo "bench: cached rerun's tables differ" >&2; exit 1; }
[ "$(stat warm 'ngspice calls')" = 0 ] || { echo "bench: the cached rerun called ngspice" >&2; exit 1; }

# The NLDM decks alone (label "nldm ..."; they also hold one-output cells' pin capacitance and leakage).
nldm_n=$(awk -F, 'NR > 1 && $1 ~ /^nldm / {n++} END {print n + 0}' "$out/cold1/calls.csv")
nldm_cpu=$(awk -F, 'NR > 1 && $1 ~ /^nldm / {c += $4} END {printf "%.3f\n", c}' "$out/cold1/calls.csv")
calls=$(stat cold1 'ngspice calls')
points=$(stat cold1 'points simulated')
spcpu=$(stat cold1 'ngspice CPU')
# Table points: grid points (cell, corner, arc, slew, load) of char/tables.csv, each simulated once.
tpoints=$(awk -F, 'NR > 1 {print $1, $2, $3, $4, $5, $7, $8}' "$out/cold2/char/tables.csv" | sort -u | wc -l)
tflag=$(awk -F, 'NR > 1 && $12 != "" {print $1, $2, $3, $4, $5, $7, $8}' "$out/cold2/char/tables.csv" | sort -u | wc -l)

# 5. Check of the one-point-per-deck figure on real decks: 7 inv_1 points in one deck against the
#    same 7 points as 7 one-point decks.
loads="0.5f 1.5f 4f 10f 25f 70f 180f"
render "$loads" > "$out/setup/multi.sp"
multi7=$(cpu multi.sp)
singles7=0
for l in $loads; do
  render "$l" > "$out/setup/single.sp"
  singles7=$(awk -v a="$singles7" -v b="$(cpu single.sp)" 'BEGIN{printf "%.3f", a + b}')
done

awk -v s="$setup" -v sg="$setup_glibc" -v al="${jemalloc:-glibc malloc}" -v n="$calls" -v p="$points" -v c="$spcpu" -v c1="$cold1" -v c2="$cold2" -v w="$warm" \
    -v tp="$tpoints" -v tf="$tflag" -v m7="$multi7" -v s7="$singles7" -v nn="$nldm_n" -v nc="$nldm_cpu" 'BEGIN{
  sim = c - n * s;                 # ngspice CPU that is not set-up
  single = p * s + sim;            # the same job, one point per deck
  printf "wudel char on %s (cold, 1 worker): %d ngspice decks, %d points, %.1f s ngspice CPU\n", "'"$cfg"'", n, p, c;
  printf "deck set-up (load models + op)              : %8.2f s CPU (median of 3; ngspice on %s)\n", s, al;
  printf "  same deck on glibc malloc                 : %8.2f s CPU (%.2fx)\n", sg, sg / s;
  printf "set-up share, many points per deck (ours)   : %8.1f %%   goal < 10 %%  (whole char job: %d decks)\n", 100 * n * s / c, n;
  printf "  of the NLDM decks alone                   : %8.1f %%   (%d decks, %.1f s CPU)\n", 100 * nn * s / nc, nn, nc;
  printf "set-up share, one point per deck            : %8.1f %%   (%d decks, %.0f s CPU = %.1fx ours)\n",
         100 * p * s / single, p, single, single / c;
  printf "  check on real decks, 7 inv_1 points       : 7 one-point decks %.1f s CPU, predicted %.1f s, 1 deck %.1f s\n",
         s7, 7 * s + (m7 - s), m7;
  printf "speed-up, 2 workers against 1 (cold)        : %8.2fx   goal >= 1.8x  (%.1f s / %.1f s)\n", c1 / c2, c1, c2;
  printf "cached rerun against cold run (2 workers)   : %8.2f %%   goal < 2 %%  (%.2f s / %.1f s)\n", 100 * w / c2, w, c2;
  printf "wall time per table point (cold, 2 workers) : %8.3f s   (%d grid points, %d flagged)\n", c2 / tp, tp, tf;
}'
# Where the CPU went (cold, 1 worker): ngspice processes per kind of deck (the first word of the
# engine's label), their CPU and the part of it that is set-up.
echo "decks of the cold 1-worker run (from $out/cold1/calls.csv):"
awk -F, -v s="$setup" 'NR > 1 {split($1, w, " "); n[w[1]]++; c[w[1]] += $4; p[w[1]] += $3}
  END {for (k in n) printf "  %-16s %3d processes %5d points %7.1f s CPU, set-up %4.1f %% of it\n", k, n[k], p[k], c[k], 100 * n[k] * s / c[k]}' \
  "$out/cold1/calls.csv" | sort
