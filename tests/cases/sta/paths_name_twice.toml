# One circuit name given twice
[[circuit]]
name = "twice"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 0 }
load = "lpflow_lsbuf_lh_hl_isowell_tap_2"
load_pin = "A"
load_side = {}
count = 1
slews_ns = [0.047]

[[circuit]]
name = "twice"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 0 }
load = "lpflow_lsbuf_lh_hl_isowell_tap_2"
load_pin = "A"
load_side = {}
count = 4
slews_ns = [0.41]
