* ideal MUX4_4 with its high level at 95% of VPWR and a leak that follows X
.subckt MUX4_4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* delay S1 through a matched line
T1 S1 VGND late VGND Z0=1k TD=100p
R1 late VGND 1k
* drive X towards the selected input, 5% short of VPWR
B1 low VGND V = (v(S0)*v(A1) + (v(VPWR) - v(S0))*v(A0)) / v(VPWR)
B2 high VGND V = (v(S0)*v(A3) + (v(VPWR) - v(S0))*v(A2)) / v(VPWR)
B3 target VGND V = 0.95 * ((v(late)*v(high) + (v(VPWR) - v(late))*v(low)) / v(VPWR))
R2 target X 1k
* draw v(X) / 1.8 Mohm from the supply
B4 VPWR VGND I = v(X) / 1.8meg
.ends
