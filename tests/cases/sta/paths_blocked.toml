# SLEEP at 1 holds X at 1, so the path is blocked
[[circuit]]
name = "blocked"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 1 }
load = "lpflow_lsbuf_lh_hl_isowell_tap_2"
load_pin = "A"
load_side = {}
count = 1
slews_ns = [0.047]
