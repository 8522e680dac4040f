.subckt INV A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.78 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.26 l=0.15
.ends
