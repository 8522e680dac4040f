// INV_8 model, written by unfold-pass build from cells/INV_8/recipe.toml
module INV_8 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output Y;
  assign Y = ~A;
endmodule
