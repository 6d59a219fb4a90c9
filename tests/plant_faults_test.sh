#!/usr/bin/env bash
# The planted-fault runner can fail: on nand3_2 alone (tests/cases/configs/faults_runner.yaml) it
# runs a real fault, a patch that only rewords a comment, one that breaks the build and a garbled
# one (tests/cases/faults/runner.csv). The real fault must be caught by its gate, the comment must be
# judged by the same gate and reported not caught, the other two must fail with their reason, and
# the runner must exit 1.
set -uo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d "${TMPDIR:-/tmp}/wudel-faults-test.XXXXXX")
trap 'rm -rf "$work"' EXIT
bash scripts/plant_faults.sh --list tests/cases/faults/runner.csv --config tests/cases/configs/faults_runner.yaml \
  --work "$work/run" --csv "$work/faults.csv" --jobs 2 >"$work/runner.log" 2>&1
rc=$?
failures=0
fail() { echo "FAIL: $*"; failures=$((failures + 1)); }
[ "$rc" -eq 1 ] || fail "the runner exited $rc, not 1, with faults not caught"
[ -f "$work/faults.csv" ] || { cat "$work/runner.log"; echo "FAIL: no table"; exit 1; }
cat "$work/faults.csv"
field() { awk -F, -v f="$1" -v c="$2" '$1 == f { print $c }' "$work/faults.csv"; }
# fault,gate,figure,tolerance,caught,detail
[ "$(field nand3_2_positive_unate 5)" = true ] || fail "nand3_2 positive_unate not caught"
awk -v x="$(field nand3_2_positive_unate 3)" 'BEGIN { exit !(x + 0 > 0) }' || fail "nand3_2 positive_unate: figure not above 0"
[ "$(field comment_only 5)" = false ] || fail "the comment-only patch was reported caught"
[ "$(field comment_only 3)" = 0 ] || fail "the comment-only patch was not judged by its gate (figure '$(field comment_only 3)')"
[ "$(field comment_only 4)" = 0 ] || fail "the comment-only patch: tolerance '$(field comment_only 4)', not the gate's 0"
case "$(field comment_only 6)" in *"runner failure"*) fail "the comment-only patch failed the runner instead of reaching its gate" ;; esac
[ "$(field build_break 5)" = false ] || fail "the build break was reported caught"
case "$(field build_break 6)" in *"runner failure: the patched copy does not build"*) ;; *) fail "build break: reason '$(field build_break 6)'" ;; esac
[ "$(field garbled 5)" = false ] || fail "the garbled patch was reported caught"
case "$(field garbled 6)" in *"runner failure: the patch does not apply"*) ;; *) fail "garbled: reason '$(field garbled 6)'" ;; esac
[ "$failures" -eq 0 ] || { cat "$work/runner.log"; exit 1; }
echo "plant_faults_test: 4 rows as expected"
