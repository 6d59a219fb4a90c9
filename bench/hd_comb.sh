#!/usr/bin/env bash
# Every combinational cell of sky130_fd_sc_hd (configs/hd_comb.yaml): `wudel logic` on all of them, then
# `wudel char` chunk by chunk (bench/hd_comb_chunks.py: each family's smallest cell first, one result
# cache for all), then `wudel char` on the whole configuration, every deck from that cache, for the
# one set of libraries and comparisons; samples/report_hd_comb.md from it (bench/hd_comb_table.py).
# Each step's wall and CPU go to OUT/times.csv. A chunk that fails is named and the others go on.
# Usage: JOBS=N CHUNK=C bash bench/hd_comb.sh [OUT]   (defaults: JOBS=3, CHUNK=20, OUT=out-hd)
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
step char ./build/wudel char --config configs/hd_comb.yaml --out "$out" --jobs "$jobs" \
  > "$out/char.stdout" 2> "$out/char.stderr"
echo "hd_comb: char exit $? ($out/char.stderr); report: python3 bench/hd_comb_table.py $out"
