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
    if (~S) (A0 => X) = (0.258, 0.257);
    if (S) (A1 => X) = (0.261, 0.258);
    if (~A0 & A1) (S => X) = (0.307, 0.300);
    if (A0 & ~A1) (S => X) = (0.273, 0.270);
  endspecify
endmodule
