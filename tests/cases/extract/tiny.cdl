* Two made-up cells for the extract stage's tests
.SUBCKT tiny_other A Y VDD VSS
MN0 Y A VSS VSS nfet_01v8 m=1 w=0.42 l=0.15
.ENDS tiny_other

.SUBCKT tiny_buffer A VPWR VGND
+ VNB VPB X
*.PININFO A:I VPWR:I VGND:I VNB:I VPB:I X:O
MN0 mid A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
MP0 mid A VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15 mult=1 sa=0.265
MN1 X mid VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
MP1 X mid VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265
.ENDS tiny_buffer
