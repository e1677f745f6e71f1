# A library bias that puts every LOWLVPWR at vdd
[library]
bias = {LOWLVPWR = "vdd"}
