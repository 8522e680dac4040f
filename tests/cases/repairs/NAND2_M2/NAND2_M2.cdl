* NAND2 with every device doubled by m
.subckt NAND2_M2 A B VGND VNB VPB VPWR Y
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 m=2
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 m=2
.ends
