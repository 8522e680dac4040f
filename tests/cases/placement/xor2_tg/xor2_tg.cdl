* Transmission-gate XOR: B selects A or its complement, output buffer
.subckt xor2_tg A B VGND VNB VPB VPWR X
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN1 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 A BB Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP2 A B Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN3 AB B Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP3 AB BB Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN4 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN5 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP5 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
