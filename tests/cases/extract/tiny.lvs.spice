* Two-stage buffer as the LVS extraction writes it

.subckt tiny_buffer A VGND VNB VPB VPWR X
M1000 a_10_20# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+  ad=0.1092 pd=1.36 as=0.1092 ps=1.36
M1001 a_10_20# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
+  ad=0.1664 pd=1.8 as=0.1664 ps=1.8
M1002 X a_10_20# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+  ad=0.169 pd=1.82 as=0.169 ps=1.82
M1003 X a_10_20# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+  ad=0.26 pd=2.52 as=0.26 ps=2.52
.ends
