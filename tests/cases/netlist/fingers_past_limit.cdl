* 20 copies of 3 fingers of 0.83 um, w being the whole device's
.subckt NF_60 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.49 l=0.15 m=20 nf=3
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=6
.ends
