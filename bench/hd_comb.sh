#!/usr/bin/env bash
# Every combinational cell of sky130_fd_sc_hd (configs/hd_comb.yaml): `wudel logic` on all of them, then
# `wudel char` chunk by chunk (bench/hd_comb_chunks.py: each family's smallest cell first, one result
# cache for all), then `wudel char` on the whole configuration, every deck from that cache, for the
# one set of libraries and comparisons; samples/report_hd_comb.md from it (bench/hd_comb_table.py).
# Each step's wall and CPU go to OUT/times.csv. A chunk that fails is named and the others go on.
# Usage: JOBS=N CHUNK=C bash bench/hd_comb.sh [OUT]   (defaults: JOBS=3, CHUNK=20, OUT=out-hd)
#        FINAL_ONLY=1 bash bench/hd_comb.sh OUT       (after a run stopped early: the finished chunks)
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-out-hd}
jobs=${JOBS:-3}
chunk=${CHUNK:-20}
[ -x build/wudel ] || bash scripts/setup.sh
mkdir -p "$out"
[ -f "$out/times.csv" ] || echo "step,exit,wall_s,user_s,sys_s" > "$out/times.csv"
step() {  # name, then the command
  local name=$1
  shift
  /usr/bin/time -f "%e,%U,%S" -o "$out/time.tmp" "$@"
  local rc=$?
  echo "$name,$rc,$(tail -1 "$out/time.tmp")" >> "$out/times.csv"
  return $rc
}
if [ -z "${FINAL_ONLY:-}" ]; then
  step logic ./build/wudel logic --config configs/hd_comb.yaml --out "$out" --jobs "$jobs" \
    > "$out/logic.stdout" 2> "$out/logic.stderr" || { echo "hd_comb: logic failed, see $out/logic.stderr" >&2; exit 1; }
  for c in $(python3 bench/hd_comb_chunks.py "$out" "$chunk"); do
    n=$(basename "$c" .yaml)
    [ -f "$out/chunks/$n/done" ] && continue
    if step "char_chunk_$n" ./build/wudel char --config "$c" --out "$out/chunks/$n" --jobs "$jobs" \
        > "$out/chunks/$n.stdout" 2> "$out/chunks/$n.stderr"; then
      touch "$out/chunks/$n/done"
    else
      echo "hd_comb: chunk $n failed, see $out/chunks/$n.stderr" >&2
    fi
  done
fi
# The cells all_combinational leaves out, as `wudel check` names them.
./build/wudel check --config configs/hd_comb.yaml > /dev/null 2> "$out/check.txt"
# Every chunk done: the whole configuration from the cache. A run stopped early (FINAL_ONLY=1 after
# it): the cells of the finished chunks alone (OUT/done.yaml), the others named as not run.
config=configs/hd_comb.yaml
unfinished=0
for c in "$out"/chunks/*.yaml; do
  [ -f "${c%.yaml}/done" ] || unfinished=$((unfinished + 1))
done
if [ "$unfinished" -gt 0 ]; then
  config="$out/done.yaml"
  python3 - "$out" > "$config" <<'PY'
import glob, os, re, sys
out = sys.argv[1]
cells = []
for c in sorted(glob.glob(os.path.join(out, "chunks", "*.yaml"))):
    if os.path.exists(c[:-5] + "/done"):
        cells += re.search(r"^cells: \[(.*)\]$", open(c).read(), re.M).group(1).split(", ")
if not cells:
    sys.exit("hd_comb: no chunk finished")
src = open(glob.glob(os.path.join(out, "chunks", "00.yaml"))[0]).read()
print("# The cells of the finished chunks of configs/hd_comb.yaml (bench/hd_comb.sh)")
print("cells: [%s]" % ", ".join(cells))
print("".join(l for l in src.splitlines(True) if not l.startswith("#") and not l.startswith("cells:")), end="")
PY
fi
step char ./build/wudel char --config "$config" --out "$out" --jobs "$jobs" > "$out/char.stdout" 2> "$out/char.stderr"
echo "hd_comb: char on $config exit $? ($out/char.stderr)"
# Each merged library read by OpenSTA (its own Warning/Error lines counted) and a 4-bit adder mapped
# onto it by Yosys (yosys/map_adder.tcl: the cells of the map counted): OUT/tools.csv.
echo "corner,sta_exit,sta_cells,sta_problems,yosys_exit,yosys_map_cells" > "$out/tools.csv"
for lib in "$out"/lib/*.lib; do
  c=$(basename "$lib" .lib)
  WUDEL_LIB=$lib sta -no_init -exit sta/read_liberty.tcl > "$out/sta_$c.txt" 2>&1
  src=$?
  TERM=xterm TMPDIR=/tmp WUDEL_LIB=$lib yosys -c yosys/map_adder.tcl > "$out/yosys_$c.txt" 2>&1
  yrc=$?
  echo "$c,$src,$(grep -c '^wudel: cell ' "$out/sta_$c.txt"),$(grep -ci 'warning\|error' "$out/sta_$c.txt"),$yrc,$(awk '/Number of cells:/ { n = $4 } $NF == "cells" && $1 ~ /^[0-9]+$/ { n = $1 } END { print n + 0 }' "$out/yosys_$c.txt")" >> "$out/tools.csv"
done
cat "$out/tools.csv"
echo "hd_comb: report: python3 bench/hd_comb_table.py $out COMMAND COMMIT [STATE]"
