* XOR2_4 schematic, complementary pass network with cross-coupled keepers
.subckt XOR2_4 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.46 l=0.15
XMN2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP2 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMN3 SUM BB A VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XMN4 SUM B AB VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XMN5 SUM_B BB AB VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XMN6 SUM_B B2 A VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XMP7 SUM SUM_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP8 SUM_B SUM VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XMN11 B2 BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP11 B2 BB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMN9 X_B SUM VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.15
XMP9 X_B SUM VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMN10 X X_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 m=3
XMP10 X X_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.99 l=0.15 m=3
.ends
