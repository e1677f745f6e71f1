# The level shifter at tt_025C_1v80 with LOWLVPWR left to its default, vdd
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
vdd = 1.8

[library]
cells = ["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1"]
