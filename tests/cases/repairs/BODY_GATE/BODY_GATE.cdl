* An n device whose gate is the p body net
.subckt BODY_GATE VGND VNB VPB VPWR Y
XMN1 Y VPB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
