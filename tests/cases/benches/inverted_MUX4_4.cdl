* ideal MUX4_4 with S0 inverted
.subckt MUX4_4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
B1 low VGND V = (v(S0)*v(A0) + (v(VPWR) - v(S0))*v(A1)) / v(VPWR)
B2 high VGND V = (v(S0)*v(A2) + (v(VPWR) - v(S0))*v(A3)) / v(VPWR)
B3 target VGND V = (v(S1)*v(high) + (v(VPWR) - v(S1))*v(low)) / v(VPWR)
B4 VGND X I = (v(target) - v(X)) / 1k
.ends
