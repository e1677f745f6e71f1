* Per-rail energy of lpflow_lsbuf_lh_hl_isowell_tap_2 from A to X, written apart from the project's deck templates
* A makes a rise and then a fall in 100 ps from 0 V to 1.8 V, and each edge is followed by 3 ns of
* settling. Every powered rail is integrated from 10 ps before each edge's ramp until 10 ps before the
* next ramp, so that the fall starts from the state the rise left. The load of 5 fF lies between two
* load points of the library's tables.
.lib {models} tt
.include {netlist}
.temp 25
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

vvpwrin VPWRIN 0 1.8
vvpwr VPWR 0 1.8
vvpb VPB 0 1.8
vvgnd VGND 0 0
cload X 0 5f

* A rises at 0.2 ns and falls at 3.3 ns
va A 0 pwl(0 0 0.2n 0 0.3n 1.8 3.3n 1.8 3.4n 0)
xa A VGND VPB VPWRIN VPWR X sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

.tran 1p 6.4n
.meas tran rise_vpwrin integ par('-i(vvpwrin)*1.8') from=0.19n to=3.29n
.meas tran rise_vpb integ par('-i(vvpb)*1.8') from=0.19n to=3.29n
.meas tran rise_vpwr integ par('-i(vvpwr)*1.8') from=0.19n to=3.29n
.meas tran fall_vpwrin integ par('-i(vvpwrin)*1.8') from=3.29n to=6.39n
.meas tran fall_vpb integ par('-i(vvpb)*1.8') from=3.29n to=6.39n
.meas tran fall_vpwr integ par('-i(vvpwr)*1.8') from=3.29n to=6.39n

* X before the rise, after the rise and after the fall
.meas tran x_before_rise max v(X) from=0 to=0.19n
.meas tran x_after_rise min v(X) from=2.29n to=3.29n
.meas tran x_after_fall max v(X) from=5.39n to=6.39n
.end
