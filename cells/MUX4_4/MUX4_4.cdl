* MUX4_4 schematic, two levels of transmission gates with a restoring buffer
.subckt MUX4_4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN1 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP1 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMN2 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMP2 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMN3 PASS_LOW S0B A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XMP3 PASS_LOW S0 A0 VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
XMN4 PASS_LOW S0 A1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XMP4 PASS_LOW S0B A1 VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
XMN5 PASS_HIGH S0B A2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XMP5 PASS_HIGH S0 A2 VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
XMN6 PASS_HIGH S0 A3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XMP6 PASS_HIGH S0B A3 VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
XMN7 PASS S1B PASS_LOW VNB sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15
XMP7 PASS S1 PASS_LOW VPB sky130_fd_pr__pfet_01v8 w=1.91 l=0.15
XMN8 PASS S1 PASS_HIGH VNB sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15
XMP8 PASS S1B PASS_HIGH VPB sky130_fd_pr__pfet_01v8 w=1.91 l=0.15
XMN9 X_B PASS VGND VNB sky130_fd_pr__nfet_01v8 w=0.67 l=0.15
XMP9 X_B PASS VPWR VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
XMN10 X X_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 m=3
XMP10 X X_B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=3
.ends
