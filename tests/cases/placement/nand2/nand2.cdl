* CMOS NAND2
.subckt nand2 A B VGND VNB VPB VPWR Y
XMN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ends
