# A side level of 2, which is no level
[[circuit]]
name = "level_two"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 2 }
load = "lpflow_lsbuf_lh_hl_isowell_tap_2"
load_pin = "A"
load_side = {}
count = 1
slews_ns = [0.047]
