* ideal GDIAND2_4 with a slow pull-down and B 100 ps late
.subckt GDIAND2_4 A B VGND VNB VPB VPWR X
* copy B without loading the pin, so that a kit driver sees a gate, and delay it
* through a matched line
E1 copy VGND B VGND 1
T1 copy VGND late VGND Z0=1k TD=100p
R1 late VGND 1k
* drive X towards A & B
B1 target VGND V = v(A)*v(late) / v(VPWR)
* pull up through 1k and down through 2k
B2 VGND X I = (v(target) - v(X)) / ((v(target) > v(X)) ? 1k : 2k)
.ends
