* GDIAND2_4 schematic, complementary modified GDI stages with cross-coupled keepers
* Both stages take B through internal inverters, so that the B pin drives gates only
* and no driver outside the cell has to overpower a keeper.
.subckt GDIAND2_4 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN1 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XMP1 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMN8 B2 BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 B2 BB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XMN2 GDI A B2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.73 l=0.15
XMP2 GDI A VGND VPB sky130_fd_pr__pfet_01v8 w=0.95 l=0.15
XMN3 GDI_B A BB VNB sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15
XMP3 GDI_B A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP4 GDI GDI_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 GDI_B GDI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN6 GDI GDI_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15
XMN7 X GDI_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 m=3
XMP7 X GDI_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 m=3
.ends
