# tt_025C_1v80_in1v20 without LOWLVPWR
name = "tt_025C_1v80_in1v20"
kit = "sky130A"
library = "sky130_fd_sc_hd"
process = "tt"
temperature = 25
# Read the header and grids from the tt_025C_1v80 file, since the kit has no such corner.
kit_liberty = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
kit_reference = false
configuration = "otpole_shift"

# Characterise the level shifters only
cells = [
  "lpflow_lsbuf_lh_isowell_tap_1",
  "lpflow_lsbuf_lh_hl_isowell_tap_2",
]

# Set the shifters' input rails below VPWR, because equal rails hide an exchange of two rails.
[rails]
VPWR = 1.80
KAPWR = 1.80
VPWRIN = 1.20
VPB = 1.80
VGND = 0.0
VNB = 0.0
