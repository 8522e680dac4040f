* Modified GDI AND: gate A, n source B, p source VGND, feedback keeper and output buffer
.subckt gdi_and2 A B VGND VNB VPB VPWR X
XMN1 Z A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP1 Z A VGND VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=1.66 l=0.15
XMP4 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
.ends
