#!/usr/bin/env bash
# Deliberate test bug: doubles the length of the output PMOS of lpflow_inputiso1p_1 in build/extracted.
# It then reruns the stages after extraction, so the written Liberty describes a slower pull-up than the
# committed netlist that signoff simulates. Run it only in a copy of the project.
set -euo pipefail

cell=sky130_fd_sc_hd__lpflow_inputiso1p_1
netlist=build/extracted/$cell.spice
otpole=build/cmake/otpole

# lengthen every PMOS with a terminal on X
echo "fault: doubling the output PMOS length in $netlist"
awk '
  /^X/ && $6 ~ /pfet/ && ($2 ~ /^X(\.|$)/ || $4 ~ /^X(\.|$)/) {
    for (field = 7; field <= NF; field++)
      if ($field == "l=0.15") { $field = "l=0.3"; changed++ }
  }
  { print }
  END { if (changed != 1) { print "fault: expected one output PMOS, found " changed > "/dev/stderr"; exit 1 } }
' "$netlist" > "$netlist.fault"
mv "$netlist.fault" "$netlist"

# rerun the stages after extraction
# The library is started afresh, so that it holds the faulted cell alone and sign-off simulates only
# that cell, as it did before libraries kept the cells of earlier runs.
echo "fault: sweeping the new geometry and characterising again"
rm -rf build/lib/tt_025C_1v80
"$otpole" sweep --corner tt_025C_1v80 --workers 2 --cell "$cell"
"$otpole" characterise --corner tt_025C_1v80 --workers 2 --cell "$cell"
