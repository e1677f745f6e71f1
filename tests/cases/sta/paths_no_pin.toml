# The load has no pin B
[[circuit]]
name = "no_pin"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 0 }
load = "lpflow_inputiso1p_1"
load_pin = "B"
load_side = { SLEEP = 0 }
count = 4
slews_ns = [0.047]
