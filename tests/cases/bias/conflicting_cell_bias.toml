# Two entries of one cell that give LOWLVPWR two voltages
include = "tests/cases/bias/cell_bias_1v20.toml"
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80_in1v20"
vdd = 1.8

[[cell]]
name = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
bias = {LOWLVPWR = "1.0"}
