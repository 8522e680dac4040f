* TAP schematic
* The n tap ties the nwell to VPWR and the p tap ties the substrate to VGND.
.subckt TAP VGND VPWR
*.PININFO VGND:I VPWR:I
.ends
