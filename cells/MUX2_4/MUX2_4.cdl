* MUX2_4 schematic, transmission-gate mux with a restoring buffer
.subckt MUX2_4 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN1 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMP1 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15
XMN2 PASS SB A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMP2 PASS S A0 VPB sky130_fd_pr__pfet_01v8 w=2.14 l=0.15
XMN3 PASS S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XMP3 PASS SB A1 VPB sky130_fd_pr__pfet_01v8 w=2.14 l=0.15
XMN4 X_B PASS VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMP4 X_B PASS VPWR VPB sky130_fd_pr__pfet_01v8 w=1.59 l=0.15
XMN5 X X_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.89 l=0.15 m=3
XMP5 X X_B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 m=3
.ends
