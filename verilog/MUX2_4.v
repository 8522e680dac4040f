// MUX2_4 model, written by unfold-pass build from cells/MUX2_4/recipe.toml, specify delays by python -m unfold_pass.specify from unfold15t__tt_025C_1v80.lib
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
  specify
    if (~S) (A0 => X) = (0.259, 0.260);
    if (S) (A1 => X) = (0.263, 0.259);
    if (~A0 & A1) (S => X) = (0.310, 0.304);
    if (A0 & ~A1) (S => X) = (0.274, 0.272);
  endspecify
endmodule
