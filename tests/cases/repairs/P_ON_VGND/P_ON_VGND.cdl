* A p device that passes VGND, alone
.subckt P_ON_VGND A VGND VNB VPB VPWR Y
XMP1 Y A VGND VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
