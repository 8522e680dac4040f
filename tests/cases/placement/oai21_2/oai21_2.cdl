* CMOS OAI21 of drive 2: Y = !((A1 | A2) & B1)
.subckt oai21_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMN1 Y B1 N1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN2 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN3 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMP1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
XMP2 Y A2 P1 VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
XMP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
