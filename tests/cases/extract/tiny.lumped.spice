* Two-stage buffer as the C-only extraction writes it

.subckt tiny_buffer A VGND VNB VPB VPWR X
X0 a_10_20# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 a_10_20# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 X a_10_20# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 X a_10_20# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 a_10_20# A 0.05f
C1 X a_10_20# 0.08f
C2 VPWR X 0.12f
C3 VGND X 0.1f
C4 VGND VPWR 0.04f
C5 A VNB 0.15f
C6 a_10_20# VNB 0.2f
C7 X VNB 0.1f
C8 VPWR VNB 0.25f
C9 VGND VNB 0.3f
C10 VPB VNB 0.5f
C11 VPB A 0
.ends
