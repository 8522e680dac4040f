// FILL4 model, written by unfold-pass build from cells/FILL4/FILL4.cdl
module FILL4 (VGND, VNB, VPB, VPWR);
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
endmodule
