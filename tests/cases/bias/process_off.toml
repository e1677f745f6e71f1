# process ss against the corner's tt
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "ss"
vdd = 1.8
temp = 25

[library]
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
