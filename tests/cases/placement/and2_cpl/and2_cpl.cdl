* Complementary pass-logic AND: B passes A or itself, cross-coupled p restorers, output inverter
.subckt and2_cpl A B VGND VNB VPB VPWR X
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 A B Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN4 B BB Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN5 AB B QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN6 BB BB QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP3 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 X QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP5 X QB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
