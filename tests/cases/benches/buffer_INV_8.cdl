* Ideal non-inverting cell: a buffer where the bench expects an inverter
.subckt INV_8 A VGND VNB VPB VPWR Y
B1 drive VGND V = v(a)
R1 drive Y 1k
.ends
