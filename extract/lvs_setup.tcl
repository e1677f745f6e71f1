# netgen setup for the kit CDL

# This sources the kit's own setup and then gives the CDL's short model names the property rules
# that the kit's setup gives to the long ones. The kit CDL writes M lines with models such as
# nfet_01v8, and their extra properties (sa, sb, sd, area, perim, topography, mult) would otherwise
# be reported as property errors.

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

foreach model {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt} {
  if {[lsearch $cells2 $model] >= 0} {
    permute "-circuit2 $model" 1 3
    property "-circuit2 $model" parallel enable
    property "-circuit2 $model" parallel {l critical}
    property "-circuit2 $model" parallel {w add}
    property "-circuit2 $model" tolerance {w 0.01} {l 0.01}
    property "-circuit2 $model" delete as ad ps pd mult sa sb sd nf nrd nrs area perim topography
  }
}
