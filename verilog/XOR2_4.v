// XOR2_4 model, written by unfold-pass build from cells/XOR2_4/recipe.toml
module XOR2_4 (A, B, VGND, VNB, VPB, VPWR, X);
  input A;
  input B;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output X;
  assign X = A ^ B;
endmodule
