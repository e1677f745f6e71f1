# LOWLVPWR from a corner parameter that the check cannot resolve
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80_in1v20"
process = "tt"
vdd = 1.8
temp = 25

[library]
cells = ["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"]

[[cell]]
name = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
bias = {LOWLVPWR = "vdd - fbb"}
