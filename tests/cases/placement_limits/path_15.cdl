* 15 lvt n devices on gate G in a path of 16 nets, one trail
.subckt path_15
+ a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ G VGND VNB VPB VPWR
XM1 a1 G a2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM2 a2 G a3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM3 a3 G a4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM4 a4 G a5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 a5 G a6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM6 a6 G a7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM7 a7 G a8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM8 a8 G a9 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM9 a9 G a10 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM10 a10 G a11 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM11 a11 G a12 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM12 a12 G a13 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM13 a13 G a14 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM14 a14 G a15 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM15 a15 G a16 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends path_15
