* ideal GDIAND2_4 whose B pin is pulled to VPWR through 1 Mohm
.subckt GDIAND2_4 A B VGND VNB VPB VPWR X
B1 target VGND V = v(A)*v(B) / v(VPWR)
R1 target X 1k
R2 VPWR B 1meg
.ends
