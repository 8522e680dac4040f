* MUX4_4 with its output stuck low
.subckt MUX4_4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
R1 X VGND 1k
.ends
