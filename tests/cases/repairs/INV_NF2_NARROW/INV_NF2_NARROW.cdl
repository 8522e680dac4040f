* Two fingers of 0.325 um, off the grid and under the least finger
.subckt INV_NF2_NARROW A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
