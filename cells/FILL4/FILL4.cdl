* FILL4 schematic: a filler four sites wide, rails and wells only
.subckt FILL4 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ends
