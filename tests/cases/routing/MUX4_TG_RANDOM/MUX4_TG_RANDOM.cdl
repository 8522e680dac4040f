* Transmission-gate 4:1 mux with its devices in random order, M0_1 and M2_3 the first-level outputs
.subckt MUX4_TG_RANDOM A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
XMP1 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP3 A1 S0B M0_1 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP6 M0_1 S1 Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP5 M2_3 S0B A3 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP9 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMP2 M0_1 S0 A0 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN0 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN5 M2_3 S0 A3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMN7 M2_3 S1 Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMN4 M2_3 S0B A2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMP8 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP7 M2_3 S1B Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP0 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN6 M0_1 S1B Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMN1 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP4 M2_3 S0 A2 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2 M0_1 S0B A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMN8 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 A1 S0 M0_1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMN9 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends
