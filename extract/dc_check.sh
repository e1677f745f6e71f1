#!/usr/bin/env bash
# DC check of extracted netlists in ngspice

# usage: extract/dc_check.sh NETLIST...
#
# Loads every netlist into one ngspice run with the tt models of the kit under $PDK_ROOT, ties the
# rails to 1.8 V and 0 V, holds SLEEP low and SLEEP_B high, and sweeps A from 0 V to 1.8 V. A netlist
# passes when ngspice loads it and its output X moves by more than 1.6 V between the two ends of the
# sweep.
# Exits non-zero if any netlist fails or ngspice gives no result for it.
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 NETLIST..." >&2
  exit 2
fi

# find the kit's models
if [ -z "${PDK_ROOT:-}" ]; then
  echo "dc_check.sh: PDK_ROOT is not set, so the kit's models cannot be found" >&2
  exit 1
fi
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
if [ ! -f "$models" ]; then
  echo "dc_check.sh: the kit's model library $models does not exist, check PDK_ROOT" >&2
  exit 1
fi

# start the run folder
run=${OTPOLE_DC_RUN:-/tmp/extract-runs/dc_check}
mkdir -p "$run"
deck=$run/dc_check.sp

# write the rails and the swept input
{
  echo "* DC check of extracted netlists"
  echo ".lib $models tt"
  echo "vhigh high 0 1.8"
  echo "vlow low 0 0"
  echo "va a 0 0"
} >"$deck"

# add one instance of each netlist
count=0
cells=()
for netlist in "$@"; do
  netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
  header=$(grep -i -m1 '^\.subckt' "$netlist" || true)
  if [ -z "$header" ]; then
    echo "dc_check.sh: $netlist has no .subckt line" >&2
    exit 1
  fi
  read -r -a words <<<"$header"
  cell=${words[1]}
  nodes=()
  for port in "${words[@]:2}"; do
    case $port in
      VGND | VNB) nodes+=(low) ;;
      VPWR | VPB | KAPWR | LOWLVPWR | VPWRIN) nodes+=(high) ;;
      A) nodes+=(a) ;;
      SLEEP) nodes+=(low) ;;
      SLEEP_B) nodes+=(high) ;;
      X) nodes+=("x$count") ;;
      *)
        echo "dc_check.sh: $cell has a port $port that this check does not know" >&2
        exit 1
        ;;
    esac
  done
  echo ".include $netlist" >>"$deck"
  echo "xcell$count ${nodes[*]} $cell" >>"$deck"
  echo "cload$count x$count 0 1f" >>"$deck"
  cells+=("$cell")
  count=$((count + 1))
done

# sweep A and print X at both ends
{
  echo ".control"
  echo "dc va 0 1.8 1.8"
  for ((i = 0; i < count; i++)); do
    echo "let low$i = v(x$i)[0]"
    echo "let high$i = v(x$i)[1]"
    echo "echo result $i \$&low$i \$&high$i"
  done
  echo ".endc"
  echo ".end"
} >>"$deck"

echo "dc_check.sh: running ngspice on $count netlists"
ngspice -b "$deck" >"$run/dc_check.out" 2>&1 || true

# judge each cell
failed=0
for ((i = 0; i < count; i++)); do
  line=$(grep "^result $i " "$run/dc_check.out" || true)
  if [ -z "$line" ]; then
    echo "dc_check.sh: no result for ${cells[$i]}; see $run/dc_check.out" >&2
    failed=1
    continue
  fi
  read -r _ _ low high <<<"$line"
  if awk -v a="$low" -v b="$high" 'BEGIN { d = b - a; if (d < 0) d = -d; exit !(d > 1.6) }'; then
    echo "dc_check.sh: ${cells[$i]} passes, X is $low V at A = 0 V and $high V at A = 1.8 V"
  else
    echo "dc_check.sh: ${cells[$i]} fails, X is $low V at A = 0 V and $high V at A = 1.8 V" >&2
    failed=1
  fi
done
exit $failed
