* {cell} input capacitance of {in_pin} by a reference driver, input {in_edge}
.lib {models} {process}
.include {netlist}
.temp {temp}
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails, one source each
vvpwr VPWR 0 {vpwr}
v{in_rail_lower} {in_rail} 0 {in_rail_level}
vvpb VPB 0 {vpb}
vvgnd VGND 0 0

* step between VGND and the input rail through the reference resistor, and the load
vin drive 0 pwl({in_pwl})
rdrive drive {in_pin} {resistance}
cload X 0 {load}

xcell {ports} {cell}

.tran {t_step} {t_stop}

* delay of the reference driver to the pin, and the arc beyond it
.meas tran driver_delay trig v(drive) val={in_mid} {in_edge}=1 targ v({in_pin}) val={in_mid} {in_edge}=1
.meas tran delay trig v({in_pin}) val={in_mid} {in_edge}=1 targ v(X) val={out_mid} {out_edge}=1
.meas tran slew_time trig v(X) val={out_slew_trig} {out_edge}=1 targ v(X) val={out_slew_targ} {out_edge}=1

* charge into the pin over the whole swing
.meas tran charge_in integ par('-i(vin)') from={t_start} to={t_stop}
.end
