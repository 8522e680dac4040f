* Inverter and transmission gate for the reader tests

*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
.SUBCKT INV_8 A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 m=4
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ W = 2.26 L = 0.15
+ nf=2 m=2
.ENDS INV_8

.subckt TGATE A S SB VGND VNB VPB VPWR Y
mn1 Y S A VNB Sky130_FD_PR__nfet_01v8_lvt w=0.41 l=0.15
* a comment between devices
mp1 Y SB A VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.2 as=0.2 pd=1.6 ps=1.6
.ends
.end
