* Garbled extraction: the RC stage cut short, its .ends lost
.subckt RC_STAGE A VGND VNB VPB VPWR Y
Cpin A VGND 2f
Ebuffer drive VGND A VGND
