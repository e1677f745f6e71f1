# A corner entry cut short
[[corner]]
name = "tt_025C_1v80
vdd = 1.8
