* Failed measure: Y is held at ground, so it never follows A
.subckt RC_STAGE A VGND VNB VPB VPWR Y
Cpin A VGND 2f
Rhold Y VGND 1
.ends RC_STAGE
