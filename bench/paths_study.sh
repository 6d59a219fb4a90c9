#!/usr/bin/env bash
# The input-waveform study: configs/paths_study.yaml characterised with
# input_waveform: ramp and with input_waveform: driver, then `wudel verify` on each; its path gates
# time a -> inv_1 -> nand3_2 -> nor4_1 -> buf_8 (20 fF) and five inv_1 at fanout 1, 2 and 4, both
# input edges, OpenSTA against ngspice of the same netlist. Prints one markdown table: per path,
# fanout and VDD, the error (STA - SPICE) / SPICE of the rising / falling input, ramp and driver
# libraries side by side. verify's other checks need cells this study leaves out and fail; only
# verify/paths.csv is read. About an hour on 4 workers.
# Usage: bash bench/paths_study.sh  (WUDEL=..., BENCH_OUT=..., JOBS=4, MODES="ramp driver")
set -euo pipefail
cd "$(dirname "$0")/.."
wudel=${WUDEL:-./build/wudel}
out=${BENCH_OUT:-out/paths-study}
jobs=${JOBS:-4}
[ -x "$wudel" ] || { echo "study: $wudel not built (bash scripts/setup.sh)" >&2; exit 1; }
mkdir -p "$out"
export WUDEL_PROGRESS=0
modes=${MODES:-ramp driver}
for mode in $modes; do
  load=capacitor; [ "$mode" = driver ] && load=gates   # ramp as the kit has it, into a capacitor
  { grep -v '^input_waveform\|^load_model' configs/paths_study.yaml; echo "input_waveform: $mode"; echo "load_model: $load"; } > "$out/$mode.yaml"
  "$wudel" char --config "$out/$mode.yaml" --out "$out/$mode" --jobs "$jobs" > "$out/$mode.char.log" 2>&1 ||
    { echo "study: wudel char ($mode) failed, see $out/$mode.char.log" >&2; exit 1; }
  "$wudel" verify --config "$out/$mode.yaml" --out "$out/$mode" --jobs "$jobs" > "$out/$mode.verify.log" 2>&1 || true
  [ -s "$out/$mode/verify/paths.csv" ] || { echo "study: no verify/paths.csv ($mode), see $out/$mode.verify.log" >&2; exit 1; }
done
/usr/bin/python3 - "$out" $modes <<'PY'
import csv, sys
out, modes = sys.argv[1], sys.argv[2:]
rows = {}
vdds = set()
for mode in modes:
    for r in csv.DictReader(open(f"{out}/{mode}/verify/paths.csv")):
        v = r["corner"].split("_")[-1]
        vdds.add(v)
        e = r["rel_error"]
        rows.setdefault((r["path"], int(r["fanout"]), mode), {}).setdefault(v, {})[r["edge"]] = (
            f"{100 * float(e):+.1f}" if e else "flagged")
order = sorted(vdds, key=lambda v: -float(v.replace("v", ".")))
names = {"chain": "inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF", "inv5": "five inv_1"}
print("| path | fanout | library | " + " | ".join(v.replace("v", ".") + " V" for v in order) + " |")
print("|---|---|---|" + "---|" * len(order))
for (path, fo, mode) in sorted(rows, key=lambda k: (k[0], k[1], k[2] != "ramp")):
    cells = []
    for v in order:
        d = rows[(path, fo, mode)].get(v, {})
        cells.append(f"{d.get('rise', '–')} / {d.get('fall', '–')} %")
    print(f"| {names.get(path, path)} | {fo} | {mode} | " + " | ".join(cells) + " |")
PY
