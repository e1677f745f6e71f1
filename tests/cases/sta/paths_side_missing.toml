# The load's SLEEP has no level
[[circuit]]
name = "side_missing"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 0 }
load = "lpflow_inputiso1p_1"
load_pin = "A"
load_side = {}
count = 4
slews_ns = [0.047]
