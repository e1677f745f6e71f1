# LVS of one extracted cell against the kit CDL

# netgen runs this in batch. The driver extract.sh sets these variables in the environment.
#   OTPOLE_CELL         cell name
#   OTPOLE_LVS_NETLIST  the extracted netlist with M lines (lvs/CELL.spice)
#   OTPOLE_CDL          the kit CDL
#   OTPOLE_LVS_REPORT   the report to write (CELL.lvs.txt)
#
# netgen writes its verdict on the "Final result" lines of the report, which otpole-netlist reads.

set cell $env(OTPOLE_CELL)
set setup [file join [file dirname [file normalize [info script]]] lvs_setup.tcl]

puts "comparing $cell with the kit CDL"
lvs [list $env(OTPOLE_LVS_NETLIST) $cell] [list $env(OTPOLE_CDL) $cell] $setup $env(OTPOLE_LVS_REPORT)
exit 0
