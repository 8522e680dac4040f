* Complementary pass-logic XOR: lvt pass network, cross-coupled p restorers, output inverter
.subckt xor2_cpl A B VGND VNB VPB VPWR X
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 AB B Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN4 A BB Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN5 A B QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN6 AB BB QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP3 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 X QB VGND VNB sky130_fd_pr__nfet_01v8 w=1.66 l=0.15
XMP5 X QB VPWR VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
.ends
