* The two-stage buffer of buffer_cell.spice, cut before its .ends

.subckt buffer_cell A VGND VNB VPB VPWR X
X0 VGND A a_68_297# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
X1 VPWR A a_68_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26
+ pd=2.52 ps=2.52
X2 X a_68_297#.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_68_297#.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
R0 a_68_297# a_68_297#.t1 45.2
C0 a_68_297# VGND 0.41f
C1 X VGND 0.52fF $ wiring to ground
C2 A a_68_297# 0.08f ; coupling
