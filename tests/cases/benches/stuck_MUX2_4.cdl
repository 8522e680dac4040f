* MUX2_4 with its output stuck low
.subckt MUX2_4 A0 A1 S VGND VNB VPB VPWR X
R1 X VGND 1k
.ends
