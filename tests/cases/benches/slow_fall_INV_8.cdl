* ideal INV_8 with a slow pull-down
.subckt INV_8 A VGND VNB VPB VPWR Y
* pull up through 1k and down through 2k
B1 VGND Y I = (v(VPWR) - v(A) - v(Y)) / ((v(VPWR) - v(A) > v(Y)) ? 1k : 2k)
.ends
