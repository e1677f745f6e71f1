* {cell} DC state, data {data_level} V, enable {enable_level} V
.lib {models} {process}
.include {netlist}
.temp {temp}
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails
vvpwr VPWR 0 {vpwr}
vvgnd VGND 0 0
vvpb VPB 0 {vpwr}
vvnb VNB 0 0

* inputs
vdata {data_pin} 0 {data_level}
venable {enable_pin} 0 {enable_level}

xcell {ports} {cell}

* Solve the state in the control block, since the solver's reader takes no .op card.
.control
op
let out_level = v(X)
print out_level
quit
.endc
.end
