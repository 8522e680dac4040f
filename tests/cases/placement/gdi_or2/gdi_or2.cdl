* Modified GDI OR: gate A, n source VPWR, p source B, p keeper from the first inverter, output buffer
.subckt gdi_or2 A B VGND VNB VPB VPWR X
XMN1 Z A VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP1 Z A B VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP3 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP4 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
