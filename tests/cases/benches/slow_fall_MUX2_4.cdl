* ideal MUX2_4 with a slow pull-down and S 100 ps late
.subckt MUX2_4 A0 A1 S VGND VNB VPB VPWR X
* delay S through a matched line
T1 S VGND late VGND Z0=1k TD=100p
R1 late VGND 1k
* drive X towards S ? A1 : A0
B1 target VGND V = (v(late)*v(A1) + (v(VPWR) - v(late))*v(A0)) / v(VPWR)
* pull up through 1k and down through 2k
B2 VGND X I = (v(target) - v(X)) / ((v(target) > v(X)) ? 1k : 2k)
.ends
