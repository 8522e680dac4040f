* Two inverters, for the function reader tests
.subckt TWO_OUT A B VGND VNB VPB VPWR Y Z
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
