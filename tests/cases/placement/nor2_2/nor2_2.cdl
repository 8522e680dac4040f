* CMOS NOR2 of drive 2: the series p devices fold into two fingers each
.subckt nor2_2 A B VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
XMP2 Y B N1 VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
.ends
