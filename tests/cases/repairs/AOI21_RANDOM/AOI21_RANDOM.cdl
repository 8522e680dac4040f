* AOI21 with device widths drawn at random from 0.66 to 1.91 um
.subckt AOI21_RANDOM A1 A2 B1 VGND VNB VPB VPWR Y
XMN1 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=1.70 l=0.15
XMN2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.83 l=0.15
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.50 l=0.15
XMP1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.31 l=0.15
XMP2 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
XMP3 Y B1 P1 VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
.ends
