# Each readable form of a bias, the n-well as the sum with vdd last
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
bias = {LOWLVPWR = "vdd - 0.6", VPB = "0 + vdd", VPWR = "vdd", VGND = 0.0}
