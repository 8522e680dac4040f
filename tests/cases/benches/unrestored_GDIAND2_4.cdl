* GDIAND2_4 as a bare modified GDI stage and two inverters, with no level restoring
.subckt GDIAND2_4 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN1 GDI A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15 m=2
XMP1 GDI A VGND VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMN2 X_B GDI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X_B GDI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN3 X X_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 m=3
XMP3 X X_B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=3
.ends
