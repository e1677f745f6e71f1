# One shifter on an isolation cell at one slew
[[circuit]]
name = "small_circuit"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 0 }
load = "lpflow_lsbuf_lh_hl_isowell_tap_2"
load_pin = "A"
load_side = {}
count = 1
slews_ns = [0.047]
