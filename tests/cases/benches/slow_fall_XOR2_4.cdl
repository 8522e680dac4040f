* ideal XOR2_4 with a slow pull-down and B 100 ps late
.subckt XOR2_4 A B VGND VNB VPB VPWR X
* delay B through a matched line
T1 B VGND late VGND Z0=1k TD=100p
R1 late VGND 1k
* drive X towards A ^ B
B1 target VGND V = v(A) + v(late) - 2*v(A)*v(late) / v(VPWR)
* pull up through 1k and down through 2k
B2 VGND X I = (v(target) - v(X)) / ((v(target) > v(X)) ? 1k : 2k)
.ends
