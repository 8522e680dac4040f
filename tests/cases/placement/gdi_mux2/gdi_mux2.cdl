* GDI 2:1 mux of drive 4: gate S, n source A1, p source A0, folded, restored and buffered
.subckt gdi_mux2 A0 A1 S VGND VNB VPB VPWR X
XMN1 Z S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XMP1 Z S A0 VPB sky130_fd_pr__pfet_01v8 w=2.80 l=0.15
XMN2 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=1.66 l=0.15
XMP4 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
.ends
