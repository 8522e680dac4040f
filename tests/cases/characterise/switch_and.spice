* Ideal switches of 1 kohm: G high joins Y to the held input D, G low joins Y to ground, with 50 fF on Y
.subckt SWITCH_AND D G VGND VNB VPB VPWR Y
Spass Y D G VGND closes_high
Sground Y VGND VGND G closes_low
Cnode Y VGND 50f
.model closes_high sw vt=0.9 vh=0 ron=1k roff=1e12
.model closes_low sw vt=-0.9 vh=0 ron=1k roff=1e12
.ends SWITCH_AND
