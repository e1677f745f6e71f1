# lpflow_inputiso1p_1 with the wrong active level
name = "lpflow_inputiso1p_1"
library = "sky130_fd_sc_hd"
kind = "isolation"
ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]

# The active level contradicts the function A | SLEEP.
[isolation]
enable = "SLEEP"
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
name = "SLEEP"
direction = "input"
role = "enable"
related_power = "VPWR"
related_ground = "VGND"

[[pins]]
name = "X"
direction = "output"
related_power = "VPWR"
related_ground = "VGND"
function = "A | SLEEP"
power_down_function = "!VPWR + VGND"

# NOR of A and SLEEP, then the output inverter
[[stages]]
cdl = "net36"
extracted = "a_68_297#"
rail = "VPWR"
pins = ["A", "SLEEP"]
input_edges = ["rise", "fall"]

[[stages]]
cdl = "X"
extracted = "X"
rail = "VPWR"
pins = ["A", "SLEEP"]
input_edges = ["rise", "fall"]
