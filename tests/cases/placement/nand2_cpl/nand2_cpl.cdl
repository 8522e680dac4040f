* Complementary pass-logic NAND of drive 4: folded pass network, cross-coupled p restorers
.subckt nand2_cpl A B VGND VNB VPB VPWR X
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 A B Q VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XMN4 B BB Q VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XMN5 AB B QB VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XMN6 BB BB QB VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XMP3 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 X Q VGND VNB sky130_fd_pr__nfet_01v8 w=1.66 l=0.15
XMP5 X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
.ends
