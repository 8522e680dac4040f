* ideal XNOR where the bench expects XOR2_4
.subckt XOR2_4 A B VGND VNB VPB VPWR X
B1 target VGND V = v(VPWR) - (v(A) + v(B) - 2*v(A)*v(B) / v(VPWR))
R1 target X 1k
.ends
