// GDIAND2_4 model, written by unfold-pass build from cells/GDIAND2_4/recipe.toml, specify delays by python -m unfold_pass.specify from unfold15t__tt_025C_1v80.lib
module GDIAND2_4 (A, B, VGND, VNB, VPB, VPWR, X);
  input A;
  input B;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output X;
  assign X = A & B;
  specify
    if (B) (A => X) = (0.287, 0.275);
    if (A) (B => X) = (0.355, 0.347);
  endspecify
endmodule
