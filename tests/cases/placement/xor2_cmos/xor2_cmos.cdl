* Static CMOS XOR with input inverters
.subckt xor2_cmos A B VGND VNB VPB VPWR Y
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN4 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN5 Y AB N2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN6 N2 BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP3 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP4 Y BB P1 VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP5 P2 AB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP6 Y B P2 VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
