* An n width 0.01 um past 57 full fingers
.subckt WIDE_58 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=54.16 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=129.39 l=0.15
.ends
