* Thirty lvt pass devices in series on one gate, each 0.01 um wider than the last
.subckt CHAIN30_LVT A G VGND VNB VPB VPWR Y
XM1 n1 G A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM2 n2 G n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15
XM3 n3 G n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XM4 n4 G n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
XM5 n5 G n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
XM6 n6 G n5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XM7 n7 G n6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15
XM8 n8 G n7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15
XM9 n9 G n8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
XM10 n10 G n9 VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
XM11 n11 G n10 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XM12 n12 G n11 VNB sky130_fd_pr__nfet_01v8_lvt w=0.53 l=0.15
XM13 n13 G n12 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XM14 n14 G n13 VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XM15 n15 G n14 VNB sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.15
XM16 n16 G n15 VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XM17 n17 G n16 VNB sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
XM18 n18 G n17 VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15
XM19 n19 G n18 VNB sky130_fd_pr__nfet_01v8_lvt w=0.60 l=0.15
XM20 n20 G n19 VNB sky130_fd_pr__nfet_01v8_lvt w=0.61 l=0.15
XM21 n21 G n20 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
XM22 n22 G n21 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XM23 n23 G n22 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XM24 n24 G n23 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XM25 n25 G n24 VNB sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.15
XM26 n26 G n25 VNB sky130_fd_pr__nfet_01v8_lvt w=0.67 l=0.15
XM27 n27 G n26 VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XM28 n28 G n27 VNB sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15
XM29 n29 G n28 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.15
XM30 Y G n29 VNB sky130_fd_pr__nfet_01v8_lvt w=0.71 l=0.15
.ends
