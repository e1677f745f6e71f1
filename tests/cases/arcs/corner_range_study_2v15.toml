# tt_025C_1v80_in1v20 corner whose range study asks for VPWR up to 2.15 V, one step above the highest rail
name = "tt_025C_1v80_in1v20"
kit = "sky130A"
library = "sky130_fd_sc_hd"
process = "tt"
temperature = 25
kit_liberty = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
kit_reference = false
configuration = "otpole_shift"
cells = [
  "lpflow_lsbuf_lh_isowell_tap_1",
  "lpflow_lsbuf_lh_hl_isowell_tap_2",
]

[rails]
VPWR = 1.80
KAPWR = 1.80
LOWLVPWR = 1.20
VPWRIN = 1.20
VPB = 1.80
VGND = 0.0
VNB = 0.0

[range_study]
input = [0.8, 2.1]
output = [0.8, 2.15]
