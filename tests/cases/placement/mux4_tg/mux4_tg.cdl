* Transmission-gate 4:1 mux: two select inverters, a tree of six gates, output buffer
.subckt mux4_tg A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
XMN0 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN1 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 A0 S0B Z0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP2 A0 S0 Z0 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN3 A1 S0 Z0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP3 A1 S0B Z0 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN4 A2 S0B Z1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP4 A2 S0 Z1 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN5 A3 S0 Z1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP5 A3 S0B Z1 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN6 Z0 S1B Z VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XMP6 Z0 S1 Z VPB sky130_fd_pr__pfet_01v8 w=2.40 l=0.15
XMN7 Z1 S1 Z VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XMP7 Z1 S1B Z VPB sky130_fd_pr__pfet_01v8 w=2.40 l=0.15
XMN8 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN9 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP9 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
