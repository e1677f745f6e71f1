#!/usr/bin/env bash
# Test of the extraction stamp: a second run reuses the netlist, and a changed output or kit path
# extracts again
set -uo pipefail

here=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$here/build/cmake}
export OTPOLE=$build/otpole
export OTPOLE_NETLIST=$build/src/extract/otpole-netlist
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cell=sky130_fd_sc_hd__lpflow_inputiso1p_1
failures=0

# run the extraction of one cell and check what it did
expect() {
  local what=$1 wanted=$2
  shift 2
  if ! "$@" bash "$here/extract/extract.sh" "$cell" "$work/out" > "$work/run.txt" 2>&1; then
    echo "extract_stamp_test: $what failed: $(tail -n 3 "$work/run.txt")"
    failures=$((failures + 1))
    return
  fi
  if grep -q "extract.sh: reusing" "$work/run.txt"; then
    did=reused
  else
    did=extracted
  fi
  if [ "$did" = "$wanted" ] && [ -f "$work/out/$cell.spice" ]; then
    echo "extract_stamp_test: $what: $did, as expected ($(grep '^stamp:' "$work/run.txt" | head -n 1))"
  else
    echo "extract_stamp_test: $what: $did, not $wanted"
    failures=$((failures + 1))
  fi
}

# extract, then reuse
echo "extract_stamp_test: extracting $cell into $work/out"
expect "first run" extracted env
expect "second run" reused env

# extract again after the netlist was edited by hand
echo "* edited by hand" >> "$work/out/$cell.spice"
expect "run after an edited netlist" extracted env
expect "run after that" reused env

# extract again with the kit at another path, since Magic's result can move with it
ln -s "${PDK_ROOT:?PDK_ROOT is not set}" "$work/kit"
expect "run with the kit at another path" extracted env PDK_ROOT="$work/kit"

# fail, not reuse, when the stamp tool is missing
if OTPOLE=$work/absent bash "$here/extract/extract.sh" "$cell" "$work/out" > "$work/run.txt" 2>&1; then
  echo "extract_stamp_test: a missing otpole passed"
  failures=$((failures + 1))
else
  echo "extract_stamp_test: a missing otpole fails, as expected: $(tail -n 1 "$work/run.txt")"
fi

if [ "$failures" -ne 0 ]; then
  echo "extract_stamp_test: FAIL, $failures cases"
  exit 1
fi
echo "extract_stamp_test: PASS"
