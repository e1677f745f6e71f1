* Two-stage buffer as the extresist run writes it

.subckt tiny_buffer A VGND VNB VPB VPWR X
X0 a_10_20.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 a_10_20.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 X.t0 a_10_20.t2 VGND.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 X.t1 a_10_20.t3 VPWR.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.n0 120.5
R1 A.n0 A.t0 80.25
R2 A.n0 A.t1 95.75
R3 VGND VGND.n0 40.5
R4 VGND.n0 VGND.t0 210.25
R5 VGND.n0 VGND.t1 330.75
R6 VPWR VPWR.n0 55.5
R7 VPWR.n0 VPWR.t0 150.25
R8 VPWR.n0 VPWR.t1 270.75
R9 a_10_20.t0 a_10_20.n0 60.5
R10 a_10_20.t1 a_10_20.n0 75.25
R11 a_10_20.n0 a_10_20.t2 140.75
R12 a_10_20.n0 a_10_20.t3 165.25
R13 X X.t0 90.5
R14 X X.t1 110.25
C0 VPWR X 0.12f
C1 VGND X 0.1f
C2 VGND VPWR 0.04f
C3 A.t0 VNB 0.03f
C4 A.t1 VNB 0.04f
C5 A.n0 VNB 0.13f
C6 a_10_20.t0 VNB 0.02f
C7 a_10_20.t1 VNB 0.03f
C8 a_10_20.t2 VNB 0.06f
C9 a_10_20.t3 VNB 0.07f
C10 a_10_20.n0 VNB 0.15f
C11 X.t0 VNB 0.09f
C12 X.t1 VNB 0.11f
C13 X VNB 0.2f
C14 VGND.t0 VNB 0.02f
C15 VGND.t1 VNB 0.03f
C16 VGND.n0 VNB 0.1f
C17 VGND VNB 0.35f
C18 VPWR.t0 VNB 0.03f
C19 VPWR.t1 VNB 0.04f
C20 VPWR.n0 VNB 0.12f
C21 VPWR VNB 0.3f
C22 VPB VNB 0.55f
.ends
