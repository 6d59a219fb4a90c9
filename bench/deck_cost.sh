#!/usr/bin/env bash
# Measures, in one run, what loading the models costs against the measurements a deck holds:
#   setup   : a deck that loads combined/sky130.lib.spice + the cell netlist and runs one op
#   multi   : one deck with 49 inv_1 transient points in a .control loop (alter c1)
#   singles : the same 49 points as 49 one-point decks (the way one-point-per-deck characterisers run)
# Prints CPU seconds (user+sys of ngspice) and the ratios. Runs the decks one at a time so that the
# figures are comparable; takes about 3 minutes.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
net=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
work=$(mktemp -d /tmp/wudel-bench.XXXXXX)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$work/.spiceinit"

render() {  # $1 = loads list
  sed -e "s#{{COMBINED_LIB}}#$lib#; s#{{CELL_NETLIST}}#$net#; s/{{OPTIONS}}/reltol=1e-3/; s/{{VDD}}/1.8/g; s/{{LOADS}}/$1/; s/{{MAXSTEP_DIVISOR}}/1/" \
    tests/cases/decks/inv_loads.sp
}
cpu() {  # runs ngspice on deck $1 in $work; prints user+sys seconds
  ( cd "$work" && /usr/bin/time -f '%U %S' -o time.txt env OMP_NUM_THREADS=1 ngspice -b "$1" > out.txt 2>&1 )
  grep -q '^@@ ' "$work/out.txt" || [ "$1" = setup.sp ] || { echo "bench: deck $1 measured nothing" >&2; exit 1; }
  awk '{printf "%.3f\n", $1 + $2}' "$work/time.txt"
}

loads=""
for i in $(seq 0 48); do loads="$loads $(awk -v i="$i" 'BEGIN{printf "%.4gf", 0.5 * 1.1^i}')"; done

render "1f" | sed '/^.control/,/^.endc/d' | sed 's/^.end$/.op\n.end/' > "$work/setup.sp"
render "$loads" > "$work/multi.sp"

setup=$(cpu setup.sp)
multi=$(cpu multi.sp)
singles=0
for l in $loads; do
  render "$l" > "$work/single.sp"
  singles=$(awk -v a="$singles" -v b="$(cpu single.sp)" 'BEGIN{printf "%.3f", a + b}')
done
awk -v s="$setup" -v m="$multi" -v n="$singles" 'BEGIN{
  printf "deck set-up (load models + op)      : %7.2f s CPU\n", s;
  printf "49 points in one deck               : %7.2f s CPU\n", m;
  printf "49 one-point decks                  : %7.2f s CPU\n", n;
  printf "singles / multi                     : %7.2fx\n", n / m;
  printf "set-up share of the 49-point deck   : %7.1f %%\n", 100 * s / m;
  printf "set-up share of 49 one-point decks  : %7.1f %%\n", 100 * 49 * s / n;
}'
