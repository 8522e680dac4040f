.subckt INV A VGND VNB VPB VPWR Y
MN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.78 l=0.15
.ends
