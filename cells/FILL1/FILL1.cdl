* FILL1 schematic: a filler one site wide, rails and wells only
.subckt FILL1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ends
