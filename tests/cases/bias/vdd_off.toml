# vdd at 1.6 V against the corner's VPWR of 1.8 V
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.6
temp = 25

[library]
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
