* Filler that holds a decoupling device, which a filler may not
.subckt FILL4 VGND VNB VPB VPWR
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
