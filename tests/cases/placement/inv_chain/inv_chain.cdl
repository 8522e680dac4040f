* Chain of three inverters growing by three; the last n device folds into unequal fingers
.subckt inv_chain A VGND VNB VPB VPWR Y
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.40 l=0.15
XMN3 Y N2 VGND VNB sky130_fd_pr__nfet_01v8 w=3.78 l=0.15
XMP3 Y N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=10.20 l=0.15
.ends
