* Ports of letters, digits and underscores
.subckt PLAIN _a9 VGND VNB VPB VPWR Y_0
XMN1 Y_0 _a9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 m=6
XMP1 Y_0 _a9 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=6
.ends
