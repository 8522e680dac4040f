* ideal INV_8 with its high level at 89% of VPWR
.subckt INV_8 A VGND VNB VPB VPWR Y
B1 drive VGND V = 0.89 * (v(VPWR) - v(A))
R1 drive Y 1k
.ends
