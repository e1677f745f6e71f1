* {cell} leakage per input state
.lib {models} {process}
.include {netlist}
.temp {temp}
* Set gmin far below the default, since 1e-12 S dissipates picowatts per node, as much as the leakage.
.options gmin=1e-15 reltol=1e-4 abstol=1e-12

* rails
vvpwr VPWR 0 {vpwr}
vvgnd VGND 0 0
vvpb VPB 0 {vpwr}
vvnb VNB 0 0

* inputs
vdata {data_pin} 0 0
venable {enable_pin} 0 0

xcell {ports} {cell}

.control
* data 0, enable 0
alter vdata dc=0
alter venable dc=0
op
let leakage_vpwr_data0_enable0 = -i(vvpwr) * {vpwr}
let leakage_vpb_data0_enable0 = -i(vvpb) * {vpwr}
print leakage_vpwr_data0_enable0 leakage_vpb_data0_enable0

* data 0, enable 1
alter vdata dc=0
alter venable dc={vpwr}
op
let leakage_vpwr_data0_enable1 = -i(vvpwr) * {vpwr}
let leakage_vpb_data0_enable1 = -i(vvpb) * {vpwr}
print leakage_vpwr_data0_enable1 leakage_vpb_data0_enable1

* data 1, enable 0
alter vdata dc={vpwr}
alter venable dc=0
op
let leakage_vpwr_data1_enable0 = -i(vvpwr) * {vpwr}
let leakage_vpb_data1_enable0 = -i(vvpb) * {vpwr}
print leakage_vpwr_data1_enable0 leakage_vpb_data1_enable0

* data 1, enable 1
alter vdata dc={vpwr}
alter venable dc={vpwr}
op
let leakage_vpwr_data1_enable1 = -i(vvpwr) * {vpwr}
let leakage_vpb_data1_enable1 = -i(vvpb) * {vpwr}
print leakage_vpwr_data1_enable1 leakage_vpb_data1_enable1
quit
.endc
.end
