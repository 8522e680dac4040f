// FILL1 model, written by unfold-pass build from cells/FILL1/FILL1.cdl
module FILL1 (VGND, VNB, VPB, VPWR);
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
endmodule
