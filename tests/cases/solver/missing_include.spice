* deck whose include is missing
.include no_such_netlist.spice
vvpwr VPWR 0 1.8
.end
