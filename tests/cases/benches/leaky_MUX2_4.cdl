* ideal MUX2_4 with its high level at 95% of VPWR and a leak that follows X
.subckt MUX2_4 A0 A1 S VGND VNB VPB VPWR X
* delay S through a matched line
T1 S VGND late VGND Z0=1k TD=100p
R1 late VGND 1k
* drive X towards S ? A1 : A0, 5% short of VPWR
B1 target VGND V = 0.95 * ((v(late)*v(A1) + (v(VPWR) - v(late))*v(A0)) / v(VPWR))
R2 target X 1k
* draw v(X) / 1.8 Mohm from the supply
B3 VPWR VGND I = v(X) / 1.8meg
.ends
