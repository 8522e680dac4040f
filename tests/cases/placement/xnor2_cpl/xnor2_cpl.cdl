* Complementary pass-logic XNOR: lvt pass network, each rail kept by a p device from its inverter
.subckt xnor2_cpl A B VGND VNB VPB VPWR X
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 AB B Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN4 A BB Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN5 A B QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN6 AB BB QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN7 X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP3 X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP4 Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN8 XN QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 XN QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP6 QB XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
