* XOR2_4 with its output stuck low
.subckt XOR2_4 A B VGND VNB VPB VPWR X
R1 X VGND 1k
.ends
