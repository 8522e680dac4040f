* ngspice error: a device of a model that no file defines
.subckt RC_STAGE A VGND VNB VPB VPWR Y
Cpin A VGND 2f
Mdriver Y A VGND VGND no_such_model w=1u l=0.15u
Rstage A Y 1k
.ends RC_STAGE
