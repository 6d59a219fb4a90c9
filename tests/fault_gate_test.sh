#!/usr/bin/env bash
# A planted fault whose effect stays just inside its tolerance is reported not caught, and one just
# past it caught, by each kind of scripts/fault_gate.py (summary row, held-out arc, error band): made-
# up output folders, the tolerances the spec's (configs/spec.yaml).
set -uo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d "${TMPDIR:-/tmp}/wudel-fault-gate-test.XXXXXX")
trap 'rm -rf "$work"' EXIT
failures=0
fail() { echo "FAIL: $*"; failures=$((failures + 1)); }
spec() { awk -v k="$1" '$1 == k ":" { print $2 }' configs/spec.yaml; }
path=$(spec path_worst); held=$(spec heldout_worst); band=$(spec fault_band)
[ -n "$path" ] && [ -n "$held" ] && [ -n "$band" ] || { echo "FAIL: bounds missing from configs/spec.yaml"; exit 1; }

# Exit status of the gate on a clean folder and a fault folder; 0 caught, 1 not caught.
gate() { /usr/bin/python3 scripts/fault_gate.py "$work/clean" "$work/fault" "$@" >"$work/gate.out" 2>"$work/gate.err"; echo $?; }
summary() {  # folder figure bound
  mkdir -p "$work/$1/verify"
  pass=$(awk -v f="$2" -v b="$3" 'BEGIN { print (f <= b) ? "true" : "false" }')
  printf 'name,figure,bound,comparison,pass\npaths_x_worst_abs_rel_error,%s,%s,le,%s\nheldout_c_inv_1_worst_abs_rel_error,%s,%s,le,%s\n' \
    "$2" "$3" "$pass" 0.01 "$held" true >"$work/$1/verify/summary.csv"
}
heldout() {  # folder rel_error
  printf 'corner,cell,related_pin,pin,when,table,slew_ns,load_pf,direct_ns,table_ns,rel_error,flag\nc,inv_1,A,Y,,cell_rise,1,1,1,1,%s,\nc,inv_1,A,Y,,cell_fall,1,1,1,1,0.001,\n' \
    "$2" >"$work/$1/verify/heldout.csv"
}
points() {  # folder error of every point (the clean folder's 0.1 makes the band [0.1, 0.1])
  mkdir -p "$work/$1/errors"
  { echo "chain,model,region,edge,vdd,perturbation,calibration,rel_error,reason"
    for e in fall rise; do for v in 0.3 0.25; do
      echo "inv_1,subthreshold,sub,$e,$v,,false,$2,"; done; done; } >"$work/$1/errors/points.csv"
}

summary clean 0.02 "$path"; heldout clean 0.001; points clean 0.1
# summary: the row's bound, the spec's path_worst, just inside (not caught) and just past (caught).
inside=$(awk -v b="$path" 'BEGIN { print b - 0.0001 }'); past=$(awk -v b="$path" 'BEGIN { print b + 0.0001 }')
summary fault "$inside" "$path"; [ "$(gate summary paths_x_worst_abs_rel_error)" = 1 ] || fail "summary: $inside inside $path reported caught"
summary fault "$past" "$path"; [ "$(gate summary paths_x_worst_abs_rel_error)" = 0 ] || fail "summary: $past past $path not caught ($(cat "$work/gate.err"))"
# heldout: the spec's heldout_worst, either sign.
summary fault 0.02 "$path"
for e in "$(awk -v b="$held" 'BEGIN { print b - 0.0001 }')" "$(awk -v b="$held" 'BEGIN { print -(b - 0.0001) }')"; do
  heldout fault "$e"; [ "$(gate heldout c inv_1 A)" = 1 ] || fail "heldout: $e inside $held reported caught"
done
for e in "$(awk -v b="$held" 'BEGIN { print b + 0.0001 }')" "$(awk -v b="$held" 'BEGIN { print -(b + 0.0001) }')"; do
  heldout fault "$e"; [ "$(gate heldout c inv_1 A)" = 0 ] || fail "heldout: $e past $held not caught ($(cat "$work/gate.err"))"
done
# band: the fault's errors on the band's edge stay inside (not caught); just outside, caught.
points fault 0.1; [ "$(gate band inv_1 subthreshold sub)" = 1 ] || fail "band: errors on the clean band's edge reported caught"
points fault 0.1001; [ "$(gate band inv_1 subthreshold sub)" = 0 ] || fail "band: errors past the band not caught ($(cat "$work/gate.err"))"
grep -q ",$band," "$work/gate.out" || fail "band: tolerance not the spec's $band: $(cat "$work/gate.out")"
# A held-out bound written otherwise than the spec's cannot be judged (exit 2), never caught.
summary clean 0.02 "$path"; sed -i "s/,$held,le,true/,0.5,le,true/" "$work/clean/verify/summary.csv"
heldout fault 0.3; [ "$(gate heldout c inv_1 A)" = 2 ] || fail "heldout: a bound other than the spec's was judged"
[ "$failures" -eq 0 ] || exit 1
echo "fault_gate_test: each kind not caught just inside its tolerance, caught just past it"
