# tt_025C_1v80 corner with LOWLVPWR at 1.2 V, which its name does not record
name = "tt_025C_1v80"
kit = "sky130A"
library = "sky130_fd_sc_hd"
process = "tt"
temperature = 25
kit_liberty = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
kit_reference = true
configuration = "otpole"
cells = [
  "lpflow_lsbuf_lh_isowell_tap_1",
  "lpflow_inputiso1p_1",
]

[rails]
VPWR = 1.80
KAPWR = 1.80
LOWLVPWR = 1.20
VPWRIN = 1.80
VPB = 1.80
VGND = 0.0
VNB = 0.0
