# temp at 27 C against the corner's 25 C
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
