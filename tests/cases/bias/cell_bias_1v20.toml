# The level shifter's own LOWLVPWR bias at 1.2 V
[[cell]]
name = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
bias = {LOWLVPWR = "1.2"}
