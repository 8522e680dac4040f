// XOR2_4 model, written by unfold-pass build from cells/XOR2_4/recipe.toml, specify delays by python -m unfold_pass.specify from unfold15t__tt_025C_1v80.lib
module XOR2_4 (A, B, VGND, VNB, VPB, VPWR, X);
  input A;
  input B;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output X;
  assign X = A ^ B;
  specify
    if (~B) (A => X) = (0.326, 0.318);
    if (B) (A => X) = (0.336, 0.345);
    if (~A) (B => X) = (0.388, 0.378);
    if (A) (B => X) = (0.394, 0.379);
  endspecify
endmodule
