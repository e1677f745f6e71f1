# A corner that corners/ does not hold
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_100C_1v80"
process = "tt"
vdd = 1.8
temp = 100

[library]
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
