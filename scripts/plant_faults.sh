#!/usr/bin/env bash
# The planted faults: each patch of the list (tests/faults/faults.csv) is applied to a copy of the
# committed tree (git archive HEAD), the copy is built (through ccache, so only what the patch
# touches compiles), the list's wudel subcommands run on the faults' configuration, and the gate
# the fault targets must fail by a value outside its tolerance (scripts/fault_gate.py), while the
# same gate passes on the unpatched copy run the same way. A patch that does not apply, a build that
# fails, a subcommand that fails or a gate that cannot judge is a runner failure, never "caught".
# Writes one row per fault (fault,gate,figure,tolerance,caught,detail) to the CSV; exits 1 unless
# every fault is caught.
# usage: scripts/plant_faults.sh [--list CSV] [--config YAML] [--work DIR] [--csv FILE] [--jobs N]
set -euo pipefail
repo=$(cd "$(dirname "$0")/.." && pwd)
list=$repo/tests/faults/faults.csv
config=tests/cases/configs/faults.yaml  # inside the copy: the committed configuration
work=""
csv=$repo/out-faults/faults.csv
jobs=$(nproc)
while [ $# -gt 0 ]; do
  case "$1" in
    --list) list=$(realpath "$2"); shift 2 ;;
    --config) config=$(realpath "$2"); shift 2 ;;
    --work) work=$2; shift 2 ;;
    --csv) csv=$2; shift 2 ;;
    --jobs) jobs=$2; shift 2 ;;
    *) echo "plant_faults: unknown argument $1" >&2; exit 2 ;;
  esac
done
[ -f "$list" ] || { echo "plant_faults: no fault list $list" >&2; exit 2; }
[ -n "$work" ] || work=$(mktemp -d "${TMPDIR:-/tmp}/wudel-faults.XXXXXX")
mkdir -p "$work" "$(dirname "$csv")"
work=$(cd "$work" && pwd)
patches=$(dirname "$list")
tree=$work/tree
unset WUDEL_TEMPLATES  # the copy's binary must read the copy's templates
start=$(date +%s)
say() { echo "plant_faults: $* ($(( $(date +%s) - start )) s)"; }

# A fresh copy of the committed tree, patched when a patch is given. The patch is applied by a
# git with no repository around it (GIT_DIR points nowhere), so its paths are the copy's.
copy_tree() {
  rm -rf "$tree" && mkdir -p "$tree"
  git -C "$repo" archive HEAD | tar -x -C "$tree"
  [ -z "${1:-}" ] && return 0
  (cd "$tree" && GIT_DIR=/nonexistent GIT_CEILING_DIRECTORIES=$work git apply --whitespace=nowarn "$1")
}

build_tree() {
  cmake -S "$tree" -B "$tree/build" -DCMAKE_BUILD_TYPE=Release \
    "-DCMAKE_CXX_COMPILER_LAUNCHER=env;CCACHE_BASEDIR=$tree;ccache" >"$1" 2>&1 &&
    cmake --build "$tree/build" --target wudel -j "$jobs" >>"$1" 2>&1
}

# Runs the subcommands in order into $1/out; verify's exit 3 (some check outside its bound) is what
# a fault is for, any other failure stops the fault.
run_commands() {
  local dir=$1; shift
  local c rc
  for c in "$@"; do
    set +e
    (cd "$tree" && ./build/wudel "$c" --config "$config" --out "$dir/out" --jobs "$jobs") >"$dir/$c.log" 2>&1
    rc=$?
    set -e
    if [ "$rc" -ne 0 ] && ! { [ "$c" = verify ] && [ "$rc" -eq 3 ]; }; then
      echo "wudel $c exit $rc: $(tail -n 1 "$dir/$c.log")"
      return 1
    fi
  done
}

faults=() patch_of=() commands_of=() gate_of=()
while IFS=, read -r fault patch commands gate; do
  [ "$fault" = fault ] && continue
  faults+=("$fault"); patch_of+=("$patches/$patch"); commands_of+=("$commands"); gate_of+=("$gate")
done <"$list"
[ ${#faults[@]} -gt 0 ] || { echo "plant_faults: $list lists no fault" >&2; exit 2; }
# The clean run covers every subcommand any fault runs, in the order `wudel all` runs them (verify
# reads what compare writes: the law playback), whatever order the list names them in.
clean_commands=()
for c in extract device logic char compare mc verify energy mult report; do
  for cs in "${commands_of[@]}"; do
    if [[ " $cs " == *" $c "* ]]; then clean_commands+=("$c"); break; fi
  done
done
for cs in "${commands_of[@]}"; do
  for c in $cs; do
    [[ " ${clean_commands[*]} " == *" $c "* ]] || { echo "plant_faults: unknown subcommand $c in $list" >&2; exit 2; }
  done
done

say "work folder $work, $(git -C "$repo" rev-parse --short HEAD), ${#faults[@]} faults, --jobs $jobs"
mkdir -p "$work/clean"
copy_tree ""
build_tree "$work/clean/build.log" || { echo "plant_faults: the clean copy does not build: $work/clean/build.log" >&2; exit 1; }
why=$(run_commands "$work/clean" "${clean_commands[@]}") ||
  { echo "plant_faults: the clean copy failed: $why" >&2; exit 1; }
say "clean copy: ${clean_commands[*]} done"

echo "fault,gate,figure,tolerance,caught,detail" >"$csv"
missed=0
for i in "${!faults[@]}"; do
  f=${faults[$i]} dir=$work/${faults[$i]}
  rm -rf "$dir" && mkdir -p "$dir/out"
  figure="" tolerance="" caught=false detail=""
  if ! copy_tree "${patch_of[$i]}" >"$dir/apply.log" 2>&1; then
    detail="runner failure: the patch does not apply ($(head -n 1 "$dir/apply.log"))"
  elif ! build_tree "$dir/build.log"; then
    detail="runner failure: the patched copy does not build ($(grep -m 1 'error' "$dir/build.log" || tail -n 1 "$dir/build.log"))"
  else
    # The clean run's result cache: a deck the patch leaves alone is not simulated again.
    cp -al "$work/clean/out/cache" "$dir/out/cache"
    # shellcheck disable=SC2086
    if ! why=$(run_commands "$dir" ${commands_of[$i]}); then
      detail="runner failure: $why"
    else
      set +e
      # shellcheck disable=SC2086
      judged=$(/usr/bin/python3 "$repo/scripts/fault_gate.py" "$work/clean/out" "$dir/out" ${gate_of[$i]} 2>"$dir/gate.err")
      rc=$?
      set -e
      case "$rc" in
        0|1) IFS=, read -r figure tolerance detail <<<"$judged"
             [ "$rc" -eq 0 ] && caught=true ;;
        *) detail="runner failure: $(tail -n 1 "$dir/gate.err")" ;;
      esac
    fi
  fi
  [ "$caught" = true ] || missed=$((missed + 1))
  echo "$f,${gate_of[$i]},$figure,$tolerance,$caught,\"${detail//\"/\'}\"" >>"$csv"
  say "$f: caught $caught, ${gate_of[$i]}: ${figure:-no figure} against ${tolerance:-?}; $detail"
done
say "$(( ${#faults[@]} - missed )) of ${#faults[@]} faults caught; table in $csv"
[ "$missed" -eq 0 ]
