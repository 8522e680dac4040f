* INV_8 devices gated by an internal net G, so port A is unused
.subckt GATED A VGND VNB VPB VPWR Y
XMN1 Y G VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 m=6
XMP1 Y G VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=6
.ends
