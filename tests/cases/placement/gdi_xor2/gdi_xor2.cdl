* GDI XOR: gate A, n source BB, p source B, B inverter, keeper and output buffer
.subckt gdi_xor2 A B VGND VNB VPB VPWR X
XMN0 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN1 Z A BB VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP1 Z A B VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP4 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
