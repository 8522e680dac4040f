* 9 unconnected lvt n devices on gate G, each its own trail
.subckt one_gate_9
+ a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 a8 b8
+ a9 b9 G VGND VNB VPB VPWR
XM1 a1 G b1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM2 a2 G b2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM3 a3 G b3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM4 a4 G b4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 a5 G b5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM6 a6 G b6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM7 a7 G b7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM8 a8 G b8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM9 a9 G b9 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends one_gate_9
