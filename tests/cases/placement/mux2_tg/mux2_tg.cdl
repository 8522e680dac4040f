* Transmission-gate 2:1 mux with a two-inverter output buffer
.subckt mux2_tg A0 A1 S VGND VNB VPB VPWR X
XMN0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN1 A0 SB Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP1 A0 S Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2 A1 S Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP2 A1 SB Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN3 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN4 X ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP4 X ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
.ends
