* Pass and restoring n devices for the flavour tests

.subckt PASS_GATE A S VGND VNB VPB VPWR Y
XMN1 Y S A VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
