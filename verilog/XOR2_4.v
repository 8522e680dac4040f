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
    if (~B) (A => X) = (0.330, 0.322);
    if (B) (A => X) = (0.336, 0.344);
    if (~A) (B => X) = (0.388, 0.378);
    if (A) (B => X) = (0.393, 0.379);
  endspecify
endmodule
