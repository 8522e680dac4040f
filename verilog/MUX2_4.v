// MUX2_4 model, written by unfold-pass build from cells/MUX2_4/recipe.toml
module MUX2_4 (A0, A1, S, VGND, VNB, VPB, VPWR, X);
  input A0;
  input A1;
  input S;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output X;
  assign X = S ? A1 : A0;
endmodule
