* ideal INV_8 with a 1 uA leak at 1.8 V
.subckt INV_8 A VGND VNB VPB VPWR Y
B1 drive VGND V = v(VPWR) - v(A)
R1 drive Y 1k
R2 VPWR VGND 1.8meg
.ends
