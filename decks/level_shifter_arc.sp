* {cell} arc {in_pin} to X, output {out_edge}
.lib {models} {process}
.include {netlist}
.temp {temp}
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails, one source each
vvpwr VPWR 0 {vpwr}
v{in_rail_lower} {in_rail} 0 {in_rail_level}
vvpb VPB 0 {vpb}
vvgnd VGND 0 0

* edge between VGND and the input rail, and the load
vin {in_pin} 0 pwl({in_pwl})
cload X 0 {load}

xcell {ports} {cell}

.tran {t_step} {t_stop}

* delay and output slew
* Fill each threshold from the source on the pin's related rail, so an exchange of rails fails the arc.
.meas tran delay trig v({in_pin}) val={in_mid} {in_edge}=1 targ v(X) val={out_mid} {out_edge}=1
.meas tran slew_time trig v(X) val={out_slew_trig} {out_edge}=1 targ v(X) val={out_slew_targ} {out_edge}=1

* charge from each rail and from the input
.meas tran charge_vpwr integ par('-i(vvpwr)') from={t_start} to={t_stop}
.meas tran charge_{in_rail_lower} integ par('-i(v{in_rail_lower})') from={t_start} to={t_stop}
.meas tran charge_vpb integ par('-i(vvpb)') from={t_start} to={t_stop}
.meas tran charge_in integ par('-i(vin)') from={t_start} to={t_stop}
.end
