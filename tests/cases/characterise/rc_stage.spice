* RC stage: an ideal buffer of A drives Y through 1 kohm, with 100 fF on Y and 2 fF on A
.subckt RC_STAGE A VGND VNB VPB VPWR Y
Cpin A VGND 2f
Ebuffer drive VGND A VGND 1
Rstage drive Y 1k
Cstage Y VGND 100f
.ends RC_STAGE
