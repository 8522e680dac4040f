* CMOS NAND3 of drive 2: the series n devices fold into two fingers each
.subckt nand3_2 A B C VGND VNB VPB VPWR Y
XMN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN3 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
