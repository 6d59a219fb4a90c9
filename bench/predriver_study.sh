#!/usr/bin/env bash
# The path gates with real pre-drivers over four VDDs: bench/predriver_study.yaml (the cells of
# configs/paths_study.yaml, inv_1, nand3_2,
# nor4_1, buf_8 on the 13 x 13 grid at 1.80, 0.90, 0.60, 0.45 V, tt, 25 C) characterised with the default
# input_waveform (driver), then `wudel paths` (the path gates alone): a -> inv_1 -> nand3_2 ->
# nor4_1 -> buf_8 (20 fF) and five inv_1 at fanout 1, 2 and 4, both input edges, OpenSTA against
# ngspice of the same netlist, with a driven by (1) the library's declared edge, (2) the path's own
# pre-driver (inv_1 at the path's fanout, driven by its like), (3) the lightest (inv_1 at fanout 1)
# and (4) the heaviest (inv_1 at fanout 8) of the family. Prints one markdown table per driver
# and the worst / median / count over 5 and 10 % of each.
# Usage: bash bench/predriver_study.sh  (WUDEL=..., BENCH_OUT=..., JOBS=2)
set -euo pipefail
cd "$(dirname "$0")/.."
wudel=${WUDEL:-./build/wudel}
out=${BENCH_OUT:-out/predriver-study}
jobs=${JOBS:-2}
[ -x "$wudel" ] || { echo "study: $wudel not built (bash scripts/setup.sh)" >&2; exit 1; }
mkdir -p "$out"
export WUDEL_PROGRESS=0
"$wudel" char --config bench/predriver_study.yaml --out "$out" --jobs "$jobs" > "$out/char.log" 2>&1 ||
  { echo "study: wudel char failed, see $out/char.log" >&2; exit 1; }
"$wudel" paths --config bench/predriver_study.yaml --out "$out" --jobs "$jobs" > "$out/paths.log" 2>&1 || true
[ -s "$out/verify/paths_predriver.csv" ] || { echo "study: no verify/paths_predriver.csv, see $out/paths.log" >&2; exit 1; }
/usr/bin/python3 bench/predriver_table.py "$out/verify/paths.csv" "$out/verify/paths_predriver.csv"
