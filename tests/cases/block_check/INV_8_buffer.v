// Test input: INV_8 model made a buffer, to be refuted
module INV_8 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output Y;
  assign Y = A;
endmodule
