* An n device 1e12 um wide
.subckt HUGE A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1e12 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=6
.ends
