* Input-pin energy of lpflow_inputiso1p_1, written apart from the project's deck templates
* Each input makes a rise, a fall and a second rise in 100 ps from 0 V to 1.8 V while the other
* input holds X at 1. Every supply is integrated over 2 ns from 10 ps before each measured edge, so
* that the fall starts from the state the first rise left and the second rise from the fall's.
.lib {models} tt
.include {netlist}
.temp 25
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

vvpwr VPWR 0 1.8
vvpb VPB 0 1.8
vvgnd VGND 0 0
vvnb VNB 0 0
cload X 0 0.5f

* A moves with SLEEP at 1
va A 0 pwl(0 0 0.1n 0 0.2n 1.8 2.2n 1.8 2.3n 0 4.3n 0 4.4n 1.8)
vsleep SLEEP 0 1.8
xa A SLEEP VGND VNB VPB VPWR X sky130_fd_sc_hd__lpflow_inputiso1p_1

.tran 1p 6.4n
.meas tran fall_vpwr integ par('-i(vvpwr)*1.8') from=2.19n to=4.19n
.meas tran fall_vpb integ par('-i(vvpb)*1.8') from=2.19n to=4.19n
.meas tran rise_vpwr integ par('-i(vvpwr)*1.8') from=4.29n to=6.29n
.meas tran rise_vpb integ par('-i(vvpb)*1.8') from=4.29n to=6.29n
.meas tran x_lowest min v(X) from=0 to=6.4n
.end
