* An inverter stage with two pull-down transistors of different sizes, for the stage energy tests

.subckt two_pulldown_stage A VGND VNB VPB VPWR X
X0 X A.1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND A.1 X.1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VPWR A.2 X.1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A.1 20
R1 A A.2 20
R2 X X.1 5
C0 X VGND 1f
.ends
