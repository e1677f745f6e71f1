* buffer_cell A rise, slew 0.1 ns, load 5 fF
* DeckTest fills the .lib line below with the kit's model library under PDK_ROOT
.lib {models} tt
.include buffer_cell.spice
.temp 25
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails
vvpwr VPWR 0 1.8
vvgnd VGND 0 0
vvpb VPB 0 1.8
vvnb VNB 0 0

* edge and load
va A 0 pwl(0 0 1e-10 0 2.6667e-10 1.8)
cload X 0 5f

xcell A VGND VNB VPB VPWR X buffer_cell

.tran 1p 3n
.meas tran delay trig v(A) val=0.9 rise=1 targ v(X) val=0.9 rise=1
.control
run
print v(x)
.endc
.end
