* otpole timed path small_circuit at an input slew of 47 ps, rising and then falling, each from its operating point
.lib /kit/sky130.lib.spice tt
.include /netlists/sky130_fd_sc_hd__lpflow_inputiso1p_1.spice
.include /netlists/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2.spice
.temp 25
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails
vrail_VGND VGND 0 0
vrail_VNB VNB 0 0
vrail_VPB VPB 0 1.8
vrail_VPWR VPWR 0 1.8
vrail_VPWRIN VPWRIN 0 1.8

* side pins
vside_driver_SLEEP driver_SLEEP 0 0

* input, ramped by the control block
vin in 0 pwl(0 0 2e-10 0 2.78333333e-10 1.8)

* driver and loads
xdriver in driver_SLEEP VGND VNB VPB VPWR drive sky130_fd_sc_hd__lpflow_inputiso1p_1
xload0 drive VGND VPB VPWRIN VPWR load0_X sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

.control
echo otpole point rise
alter @vin[pwl] = [ 0 0 2e-10 0 2.78333333e-10 1.8 ]
tran 5e-12 2.28333333e-09
meas tran t_in_rise when v(in)=0.9 rise=1 td=2e-10
meas tran t_drive_rise when v(drive)=0.9 rise=1 td=2e-10
meas tran t_load0_x_rise when v(load0_X)=0.9 rise=1 td=2e-10
meas tran v_in_rise_start find v(in) at=2e-10
meas tran v_in_rise_end find v(in) at=2.27833333e-09
meas tran v_drive_rise_start find v(drive) at=2e-10
meas tran v_drive_rise_end find v(drive) at=2.27833333e-09
meas tran v_load0_x_rise_start find v(load0_X) at=2e-10
meas tran v_load0_x_rise_end find v(load0_X) at=2.27833333e-09
echo otpole point fall
alter @vin[pwl] = [ 0 1.8 2e-10 1.8 2.78333333e-10 0 ]
tran 5e-12 2.28333333e-09
meas tran t_in_fall when v(in)=0.9 fall=1 td=2e-10
meas tran t_drive_fall when v(drive)=0.9 fall=1 td=2e-10
meas tran t_load0_x_fall when v(load0_X)=0.9 fall=1 td=2e-10
meas tran v_in_fall_start find v(in) at=2e-10
meas tran v_in_fall_end find v(in) at=2.27833333e-09
meas tran v_drive_fall_start find v(drive) at=2e-10
meas tran v_drive_fall_end find v(drive) at=2.27833333e-09
meas tran v_load0_x_fall_start find v(load0_X) at=2e-10
meas tran v_load0_x_fall_end find v(load0_X) at=2.27833333e-09
quit
.endc
.end
