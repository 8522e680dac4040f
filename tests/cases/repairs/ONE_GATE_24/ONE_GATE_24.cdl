* Twenty-four unconnected lvt n devices on gate G, each its own trail
.subckt ONE_GATE_24
+ a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 a8 b8
+ a9 b9 a10 b10 a11 b11 a12 b12 a13 b13 a14 b14 a15 b15 a16 b16
+ a17 b17 a18 b18 a19 b19 a20 b20 a21 b21 a22 b22 a23 b23 a24 b24
+ G VGND VNB VPB VPWR
XM1 a1 G b1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM2 a2 G b2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM3 a3 G b3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM4 a4 G b4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 a5 G b5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM6 a6 G b6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM7 a7 G b7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM8 a8 G b8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM9 a9 G b9 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM10 a10 G b10 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM11 a11 G b11 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM12 a12 G b12 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM13 a13 G b13 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM14 a14 G b14 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM15 a15 G b15 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM16 a16 G b16 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM17 a17 G b17 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM18 a18 G b18 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM19 a19 G b19 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM20 a20 G b20 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM21 a21 G b21 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM22 a22 G b22 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM23 a23 G b23 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM24 a24 G b24 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends ONE_GATE_24
