# The shifted corner's configuration with LOWLVPWR of lpflow_lsbuf_lh_isowell_tap_1 at 1.0 V, against the corner's 1.2 V
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80_in1v20"
process = "tt"
vdd = 1.8
temp = 25

[library]
cells = [
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2",
]

[[cell]]
name = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
bias = {LOWLVPWR = "1.0"}

[[cell]]
name = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2"
bias = {VPWRIN = "1.2"}
