* CMOS AOI22: Y = !(A1 & A2 | B1 & B2)
.subckt aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN1 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 Y B1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN4 N2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP2 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP3 Y B1 P1 VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP4 Y B2 P1 VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
