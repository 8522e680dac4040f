* An n device whose source is its body net
.subckt BODY_SOURCE A VGND VNB VPB VPWR Y
XMN1 Y A VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
