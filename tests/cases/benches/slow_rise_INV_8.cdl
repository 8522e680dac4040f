* ideal INV_8 with a slow pull-up
.subckt INV_8 A VGND VNB VPB VPWR Y
* pull up through 2k and down through 1k
B1 VGND Y I = (v(VPWR) - v(A) - v(Y)) / ((v(VPWR) - v(A) > v(Y)) ? 2k : 1k)
.ends
