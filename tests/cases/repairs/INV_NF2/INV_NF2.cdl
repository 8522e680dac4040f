* Inverter whose devices are drawn as two fingers each
.subckt INV_NF2 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 nf=2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 nf=2
.ends
