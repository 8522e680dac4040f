* INV_8 schematic
.subckt INV_8 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 m=6
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=6
.ends
