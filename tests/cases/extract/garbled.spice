* A netlist cut off inside its .subckt

.subckt tiny_buffer A VGND VNB VPB VPWR X
X0 a_10_20# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092
