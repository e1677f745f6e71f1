# lpflow_inputiso0n_1 with the wrong clamp value
name = "lpflow_inputiso0n_1"
library = "sky130_fd_sc_hd"
kind = "isolation"
ports = ["A", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "X"]

# The clamp value contradicts the function A & SLEEP_B.
[isolation]
enable = "SLEEP_B"
active_level = "low"
clamp = 1

[[rails]]
name = "VGND"
pg_type = "primary_ground"
voltage_name = "VGND"
related_bias = "VNB"

[[rails]]
name = "VNB"
pg_type = "pwell"
voltage_name = "VNB"

[[rails]]
name = "VPB"
pg_type = "nwell"
voltage_name = "VPB"

[[rails]]
name = "VPWR"
pg_type = "primary_power"
voltage_name = "VPWR"
related_bias = "VPB"

[[pins]]
name = "A"
direction = "input"
role = "data"
related_power = "VPWR"
related_ground = "VGND"

[[pins]]
name = "SLEEP_B"
direction = "input"
role = "enable"
related_power = "VPWR"
related_ground = "VGND"

[[pins]]
name = "X"
direction = "output"
related_power = "VPWR"
related_ground = "VGND"
function = "A & SLEEP_B"
power_down_function = "!VPWR + VGND"

# NAND of A and SLEEP_B, then the output inverter
[[stages]]
cdl = "net36"
extracted = "a_59_75#"
rail = "VPWR"
pins = ["A", "SLEEP_B"]
input_edges = ["rise", "fall"]

[[stages]]
cdl = "X"
extracted = "X"
rail = "VPWR"
pins = ["A", "SLEEP_B"]
input_edges = ["rise", "fall"]
