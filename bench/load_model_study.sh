#!/usr/bin/env bash
# The load-model study: the path cells of configs/ci.yaml (inv_1, nand3_2, nor4_1, buf_8) at its two
# corners, characterised with load_model: gates and with load_model: capacitor, then `wudel verify`
# on each; its path gates time the chain and five inv_1 (nets of gate pins) and the wire-dominated
# chain (chain_wire4: each internal net also carries 4x its pins' capacitance), OpenSTA against
# ngspice of the same netlist. Prints one markdown table: per path and corner, the worst |error|
# over fanouts 1, 2, 4 and both input edges, gates and capacitor side by side. verify's other checks
# need cells this study leaves out and fail; only verify/paths.csv is read. About 40 minutes on 2
# workers.
# Usage: bash bench/load_model_study.sh  (WUDEL=..., BENCH_OUT=..., JOBS=2)
set -euo pipefail
cd "$(dirname "$0")/.."
wudel=${WUDEL:-./build/wudel}
out=${BENCH_OUT:-out/load-model-study}
jobs=${JOBS:-2}
[ -x "$wudel" ] || { echo "study: $wudel not built (bash scripts/setup.sh)" >&2; exit 1; }
mkdir -p "$out"
export WUDEL_PROGRESS=0
for model in gates capacitor; do
  { sed -e 's/^cells: .*/cells: [inv_1, nand3_2, nor4_1, buf_8]/' -e '/^load_model/d' configs/ci.yaml
    echo "load_model: $model"; } > "$out/$model.yaml"
  "$wudel" char --config "$out/$model.yaml" --out "$out/$model" --jobs "$jobs" > "$out/$model.char.log" 2>&1 ||
    { echo "study: wudel char ($model) failed, see $out/$model.char.log" >&2; exit 1; }
  "$wudel" verify --config "$out/$model.yaml" --out "$out/$model" --jobs "$jobs" > "$out/$model.verify.log" 2>&1 || true
  [ -s "$out/$model/verify/paths.csv" ] || { echo "study: no verify/paths.csv ($model), see $out/$model.verify.log" >&2; exit 1; }
done
/usr/bin/python3 - "$out" <<'PY'
import csv, sys
out = sys.argv[1]
worst = {}
for model in ("gates", "capacitor"):
    for r in csv.DictReader(open(f"{out}/{model}/verify/paths.csv")):
        key = (r["path"], r["corner"])
        e = abs(float(r["rel_error"])) if r["rel_error"] else float("nan")
        w = worst.setdefault(key, {}).get(model)
        if w is None or e > w[0] or e != e:
            worst[key][model] = (e, f'fo{r["fanout"]} {r["edge"]}')
names = {"chain": "chain (gate nets)", "inv5": "five inv_1 (gate nets)", "chain_wire4": "chain, 4x pin load of wire per net"}
print("| path | corner | gates: worst \\|error\\| | capacitor: worst \\|error\\| |")
print("|---|---|---|---|")
for (path, corner) in sorted(worst, key=lambda k: (k[1], list(names).index(k[0]) if k[0] in names else 9)):
    c = worst[(path, corner)]
    cell = lambda m: f"{100 * c[m][0]:.1f} % ({c[m][1]})" if m in c else "–"
    print(f"| {names.get(path, path)} | {corner} | {cell('gates')} | {cell('capacitor')} |")
PY
