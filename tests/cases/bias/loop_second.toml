# The second of two files that include each other
include = "tests/cases/bias/loop_first.toml"

[[corner]]
name = "tt_025C_1v80"
vdd = 1.8

[library]
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
