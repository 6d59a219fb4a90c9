#!/usr/bin/env bash
# What input_waveform: driver (kit-chain input edges into real receiving gates) costs per table point, measured in this
# one run: the same NLDM job (bench/input_waveform.yaml) characterised with ramps and with driver
# edges, each from a cold --out and cache, and from each run's calls.csv:
#   NLDM CPU per table point : ngspice CPU of the "nldm" decks over the grid points they measured
#   capture per table point  : ngspice CPU of the "driver waveforms" decks (one per corner) over the
#                              same grid points (it does not grow with cells or arcs: one per corner)
#   driver / ramp            : both summed, over the ramp run's
# About 20 minutes on 2 workers. Usage: bash bench/input_waveform_cost.sh (WUDEL=..., BENCH_OUT=...)
set -euo pipefail
cd "$(dirname "$0")/.."
wudel=${WUDEL:-./build/wudel}
out=${BENCH_OUT:-out/bench-input-waveform}
[ -x "$wudel" ] || { echo "bench: $wudel not built (bash scripts/setup.sh)" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"
export WUDEL_PROGRESS=0
for mode in ramp driver; do
  # ramp as the kit has it: into a capacitor; driver: into real receiving gates
  load=capacitor; [ "$mode" = driver ] && load=gates
  { cat bench/input_waveform.yaml; echo "input_waveform: $mode"; echo "load_model: $load"; } > "$out/$mode.yaml"
  "$wudel" char --config "$out/$mode.yaml" --out "$out/$mode" --jobs 2 > "$out/$mode.log" 2>&1 ||
    { echo "bench: wudel char ($mode) failed, see $out/$mode.log" >&2; exit 1; }
done
# Grid points: the measured rows of tables.csv's cell_rise/cell_fall (one table per arc and corner).
points() { awk -F, 'NR > 1 && ($6 == "cell_rise") && $11 != "" {n++} END {print n + 0}' "$1/char/tables.csv"; }
cpu() { awk -F, -v pat="$2" 'NR > 1 && index($1, pat) == 1 {s += $4} END {printf "%.3f\n", s}' "$1/calls.csv"; }
rp=$(points "$out/ramp"); dp=$(points "$out/driver")
[ "$rp" -gt 0 ] && [ "$rp" = "$dp" ] || { echo "bench: table points differ: ramp $rp, driver $dp" >&2; exit 1; }
rn=$(cpu "$out/ramp" "nldm "); dn=$(cpu "$out/driver" "nldm "); dc=$(cpu "$out/driver" "driver waveforms")
awk -v p="$rp" -v rn="$rn" -v dn="$dn" -v dc="$dc" 'BEGIN{
  printf "table points (both runs)              : %d\n", p;
  printf "ramp   NLDM CPU per table point       : %7.4f s\n", rn / p;
  printf "driver NLDM CPU per table point       : %7.4f s\n", dn / p;
  printf "driver capture CPU per table point    : %7.4f s  (%.1f s in all, one deck per corner)\n", dc / p, dc;
  printf "driver / ramp, NLDM decks alone       : %7.2fx\n", dn / rn;
  printf "driver / ramp, with the capture       : %7.2fx\n", (dn + dc) / rn;
}'
