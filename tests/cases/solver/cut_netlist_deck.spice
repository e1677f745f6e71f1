* buffer_cell A rise, a deck that includes a netlist cut before its .ends
.include buffer_cell_cut.spice
vvpwr VPWR 0 1.8
vvgnd VGND 0 0
vvpb VPB 0 1.8
vvnb VNB 0 0
va A 0 pwl(0 0 100p 0 200p 1.8)
xcell A VGND VNB VPB VPWR X buffer_cell
.tran 1p 1n
.end
