# lpflow_lsbuf_lh_isowell_tap_1 with the type HL, which the 1.20 V input below the 1.80 V output contradicts
name = "lpflow_lsbuf_lh_isowell_tap_1"
library = "sky130_fd_sc_hd"
kind = "level_shifter"
ports = ["A", "LOWLVPWR", "VGND", "VPB", "VPWR", "X"]

[level_shifter]
type = "HL"
data_pin = "A"

# The p-well is tied to VGND, so the cell has no VNB port.
[[rails]]
name = "LOWLVPWR"
pg_type = "primary_power"
voltage_name = "LOWLVPWR"

[[rails]]
name = "VGND"
pg_type = "primary_ground"
voltage_name = "VGND"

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
related_power = "LOWLVPWR"
related_ground = "VGND"

[[pins]]
name = "X"
direction = "output"
related_power = "VPWR"
related_ground = "VGND"
function = "A"
power_down_function = "!LOWLVPWR + !VPWR + VGND"

# A rising sets the latch through a_714_58#, and A falling resets it through the
# LOWLVPWR inverter a_505_297#. The latch node a_620_911# then drives two inverters.
[[stages]]
cdl = "a_505_297#"
extracted = "a_505_297#"
rail = "LOWLVPWR"
pins = ["A"]
input_edges = ["fall"]

[[stages]]
cdl = "a_714_58#"
extracted = "a_714_58#"
rail = "VPWR"
pins = ["A"]
input_edges = ["rise"]

[[stages]]
cdl = "a_620_911#"
extracted = "a_620_911#"
rail = "VPWR"
pins = ["A"]
input_edges = ["rise", "fall"]

[[stages]]
cdl = "a_1028_32#"
extracted = "a_1028_32#"
rail = "VPWR"
pins = ["A"]
input_edges = ["rise", "fall"]

[[stages]]
cdl = "X"
extracted = "X"
rail = "VPWR"
pins = ["A"]
input_edges = ["rise", "fall"]
