# A count given by a word other than max_capacitance
[[circuit]]
name = "count_word"
driver = "lpflow_inputiso1p_1"
driver_pin = "A"
driver_side = { SLEEP = 0 }
load = "lpflow_lsbuf_lh_hl_isowell_tap_2"
load_pin = "A"
load_side = {}
count = "most"
slews_ns = [0.047]
