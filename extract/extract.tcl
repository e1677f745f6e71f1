# Layout extraction of one cell

# Magic runs this in batch. The driver extract.sh sets these variables in the environment.
#   OTPOLE_CELL         cell name, e.g. sky130_fd_sc_hd__lpflow_inputiso1p_1
#   OTPOLE_LAYOUT       the cell's .mag file in the kit
#   OTPOLE_WORK         folder for Magic's own files
#   OTPOLE_IDEAL_NETS   nets that extresist leaves without resistance (may be empty)
#   OTPOLE_TECH         the tech file copy without diffusion resistance, loaded before the layout
#
# It writes three netlists under OTPOLE_WORK.
#   lvs/CELL.spice        devices only, as M lines, for netgen against the kit CDL
#   lumped/CELL.spice     devices and capacitors, no resistance (the C-only run)
#   resistive/CELL.spice  devices, resistors and capacitors from extresist

proc flattenCell {cell layout} {
  # load the layout and flatten it under its own name
  load $layout
  select top cell
  expand
  flatten ${cell}_flat
  load ${cell}_flat
  cellname delete $cell
  cellname rename ${cell}_flat $cell
  select top cell
}

proc extractLvs {cell folder} {
  # write devices as M lines
  # The kit CDL has M lines with short model names. The default style writes X calls, whose pins
  # netgen cannot pair with an M line, so the LVS copy uses the (orig) variant of the style.
  file mkdir $folder
  extract style ngspice(orig)
  extract path $folder
  extract all
  ext2spice lvs
  ext2spice -p $folder -o $folder/$cell.spice
  extract style ngspice()
}

proc extractLumped {cell folder} {
  # extract devices and every capacitor
  file mkdir $folder
  extract path $folder
  extract all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice extresist off
  ext2spice -p $folder -o $folder/$cell.spice
}

proc extractResistive {cell folder idealNets} {
  # extract resistance of every net except the ideal ones
  # ext2sim and extresist write into the current folder, so work from inside the folder.
  file mkdir $folder
  set home [pwd]
  cd $folder
  extract path .
  extract do resistance
  extract all
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  foreach net $idealNets {
    puts "keeping $net ideal"
    extresist ignore $net
  }
  extresist all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice extresist on
  ext2spice -o $cell.spice
  cd $home
}

if {[catch {
  set cell $env(OTPOLE_CELL)
  set layout $env(OTPOLE_LAYOUT)
  set work [file normalize $env(OTPOLE_WORK)]
  set idealNets $env(OTPOLE_IDEAL_NETS)

  puts "loading $env(OTPOLE_TECH)"
  tech load $env(OTPOLE_TECH)

  puts "extracting $cell"
  flattenCell $cell $layout

  puts "writing the LVS netlist"
  extractLvs $cell $work/lvs

  puts "writing the C-only netlist"
  extractLumped $cell $work/lumped

  puts "writing the resistive netlist"
  extractResistive $cell $work/resistive $idealNets
} message]} {
  puts stderr "extract.tcl: $message"
  exit 1
}
exit 0
