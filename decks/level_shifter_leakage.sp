* {cell} leakage per input state
.lib {models} {process}
.include {netlist}
.temp {temp}
* Set gmin far below the default, since 1e-12 S dissipates picowatts per node, as much as the leakage.
.options gmin=1e-15 reltol=1e-4 abstol=1e-12

* rails, one source each
vvpwr VPWR 0 {vpwr}
v{in_rail_lower} {in_rail} 0 {in_rail_level}
vvpb VPB 0 {vpb}
vvgnd VGND 0 0

* input
vdata {data_pin} 0 0

xcell {ports} {cell}

.control
* data 0
alter vdata dc=0
op
let leakage_vpwr_data0 = -i(vvpwr) * {vpwr}
let leakage_{in_rail_lower}_data0 = -i(v{in_rail_lower}) * {in_rail_level}
let leakage_vpb_data0 = -i(vvpb) * {vpb}
print leakage_vpwr_data0 leakage_{in_rail_lower}_data0 leakage_vpb_data0

* data 1, at the input rail
alter vdata dc={in_rail_level}
op
let leakage_vpwr_data1 = -i(vvpwr) * {vpwr}
let leakage_{in_rail_lower}_data1 = -i(v{in_rail_lower}) * {in_rail_level}
let leakage_vpb_data1 = -i(vvpb) * {vpb}
print leakage_vpwr_data1 leakage_{in_rail_lower}_data1 leakage_vpb_data1
quit
.endc
.end
