* ideal GDIAND2_4 with its high level at 95% of VPWR and a leak that follows X
.subckt GDIAND2_4 A B VGND VNB VPB VPWR X
* copy B without loading the pin, so that a kit driver sees a gate, and delay it
* through a matched line
E1 copy VGND B VGND 1
T1 copy VGND late VGND Z0=1k TD=100p
R1 late VGND 1k
* drive X towards A & B, 5% short of VPWR
B1 target VGND V = 0.95 * (v(A)*v(late) / v(VPWR))
R2 target X 1k
* draw v(X) / 1.8 Mohm from the supply
B3 VPWR VGND I = v(X) / 1.8meg
.ends
