* Tie high: HI pulled up by a p device whose gate an n device holds low
.subckt TIEHI VGND VNB VPB VPWR HI
XMN1 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
