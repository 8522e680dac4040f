* ideal INV_8
.subckt INV_8 A VGND VNB VPB VPWR Y
B1 drive VGND V = v(VPWR) - v(A)
R1 drive Y 1k
.ends
