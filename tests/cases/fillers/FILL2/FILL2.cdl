* Filler of a width that the template does not draw
.subckt FILL2 VGND VNB VPB VPWR
.ends
