* ideal GDIAND2_4 whose B pin draws v(B) / 1 Mohm into VGND
.subckt GDIAND2_4 A B VGND VNB VPB VPWR X
B1 target VGND V = v(A)*v(B) / v(VPWR)
R1 target X 1k
R2 B VGND 1meg
.ends
