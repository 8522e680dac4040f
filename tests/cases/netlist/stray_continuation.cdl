+ w=0.78 l=0.15
.subckt INV A VGND VNB VPB VPWR Y
.ends
