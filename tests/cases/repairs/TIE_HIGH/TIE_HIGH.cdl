* Tie to VPWR: one p device whose gate is on VGND
.subckt TIE_HIGH VGND VNB VPB VPWR Y
XMP1 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
