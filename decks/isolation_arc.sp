* {cell} arc {in_pin} to X, output {out_edge}
.lib {models} {process}
.include {netlist}
.temp {temp}
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails
vvpwr VPWR 0 {vpwr}
vvgnd VGND 0 0
vvpb VPB 0 {vpwr}
vvnb VNB 0 0

* side state, edge and load
vside {side_pin} 0 {side_level}
vin {in_pin} 0 pwl({in_pwl})
cload X 0 {load}

xcell {ports} {cell}

.tran {t_step} {t_stop}

* delay and output slew
* Leave the derate to the measurement code, since a param measure fails on the second run of a batch.
.meas tran delay trig v({in_pin}) val={in_mid} {in_edge}=1 targ v(X) val={out_mid} {out_edge}=1
.meas tran slew_time trig v(X) val={out_slew_trig} {out_edge}=1 targ v(X) val={out_slew_targ} {out_edge}=1

* energy from each rail and charge from the input
.meas tran energy_vpwr integ par('-i(vvpwr)*{vpwr}') from={t_start} to={t_stop}
.meas tran energy_vpb integ par('-i(vvpb)*{vpwr}') from={t_start} to={t_stop}
.meas tran charge_in integ par('-i(vin)') from={t_start} to={t_stop}
.end
