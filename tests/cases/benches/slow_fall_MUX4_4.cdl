* ideal MUX4_4 with fall slow and S1 100 ps late
.subckt MUX4_4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
T1 S1 VGND late VGND Z0=1k TD=100p
R1 late VGND 1k
B1 low VGND V = (v(S0)*v(A1) + (v(VPWR) - v(S0))*v(A0)) / v(VPWR)
B2 high VGND V = (v(S0)*v(A3) + (v(VPWR) - v(S0))*v(A2)) / v(VPWR)
B3 target VGND V = (v(late)*v(high) + (v(VPWR) - v(late))*v(low)) / v(VPWR)
B4 VGND X I = (v(target) - v(X)) / ((v(target) > v(X)) ? 1k : 2k)
.ends
