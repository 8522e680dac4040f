* Tie stand-in: 1 kohm from VPWR to HI, 1 Mohm of leakage from HI to ground
.subckt TIE_HIGH VGND VNB VPB VPWR HI
Rup VPWR HI 1k
Rleak HI VGND 1meg
.ends TIE_HIGH
