#!/usr/bin/env bash
# The first set at every corner the kit ships, compared with the kit's tables: `wudel char` on
# configs/shipped_corners.yaml, then samples/report_shipped_corners.md from its
# char/shipped_compare.csv and char/tables.csv, beside the kit's own files (read as the reference).
# Usage: JOBS=N bash bench/shipped_corners.sh [OUT]   (default OUT: out-shipped-corners)
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-out-shipped-corners}
jobs=${JOBS:-2}
[ -x build/wudel ] || bash scripts/setup.sh
./build/wudel char --config configs/shipped_corners.yaml --out "$out" --jobs "$jobs"
commit=$(git rev-parse --short HEAD)
python3 bench/shipped_corners_table.py "$out" "${PDK_ROOT:-/opt/pdk}" \
  "JOBS=$jobs bash bench/shipped_corners.sh $out" "$commit" > samples/report_shipped_corners.md
echo "samples/report_shipped_corners.md written from $out at $commit"
