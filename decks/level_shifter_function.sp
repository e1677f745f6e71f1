* {cell} DC state, data {data_level} V
.lib {models} {process}
.include {netlist}
.temp {temp}
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails, one source each
vvpwr VPWR 0 {vpwr}
v{in_rail_lower} {in_rail} 0 {in_rail_level}
vvpb VPB 0 {vpb}
vvgnd VGND 0 0

* input
vdata {data_pin} 0 {data_level}

xcell {ports} {cell}

* Solve the state in the control block, since the solver's reader takes no .op card.
.control
op
let out_level = v(X)
print out_level
quit
.endc
.end
