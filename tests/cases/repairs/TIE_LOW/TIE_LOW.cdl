* Tie to VGND: one n device whose gate is on VPWR
.subckt TIE_LOW VGND VNB VPB VPWR Y
XMN1 Y VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
