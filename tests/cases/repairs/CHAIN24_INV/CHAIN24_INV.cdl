* Twenty-four inverters in a chain, each stage 0.01 um wider than the last
.subckt CHAIN24_INV A VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.01 l=0.15
XMN3 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15
XMN4 n4 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP4 n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.03 l=0.15
XMN5 n5 n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15
XMP5 n5 n4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
XMN6 n6 n5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XMP6 n6 n5 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN7 n7 n6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XMP7 n7 n6 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XMN8 n8 n7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
XMP8 n8 n7 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.07 l=0.15
XMN9 n9 n8 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP9 n9 n8 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMN10 n10 n9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.15
XMP10 n10 n9 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.09 l=0.15
XMN11 n11 n10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP11 n11 n10 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN12 n12 n11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
XMP12 n12 n11 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
XMN13 n13 n12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP13 n13 n12 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN14 n14 n13 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP14 n14 n13 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XMN15 n15 n14 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XMP15 n15 n14 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN16 n16 n15 VGND VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMP16 n16 n15 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.15 l=0.15
XMN17 n17 n16 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMP17 n17 n16 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMN18 n18 n17 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMP18 n18 n17 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.17 l=0.15
XMN19 n19 n18 VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP19 n19 n18 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.18 l=0.15
XMN20 n20 n19 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP20 n20 n19 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMN21 n21 n20 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP21 n21 n20 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
XMN22 n22 n21 VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP22 n22 n21 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.21 l=0.15
XMN23 n23 n22 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP23 n23 n22 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.22 l=0.15
XMN24 Y n23 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP24 Y n23 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.23 l=0.15
.ends
