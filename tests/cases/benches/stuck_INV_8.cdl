* INV_8 with its output stuck low
.subckt INV_8 A VGND VNB VPB VPWR Y
R1 Y VGND 1k
.ends
