// MUX4_4 model, written by unfold-pass build from cells/MUX4_4/recipe.toml, specify delays by python -m unfold_pass.specify from unfold15t__tt_025C_1v80.lib
module MUX4_4 (A0, A1, A2, A3, S0, S1, VGND, VNB, VPB, VPWR, X);
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output X;
  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
  specify
    if (~S0 & ~S1) (A0 => X) = (0.321, 0.326);
    if (S0 & ~S1) (A1 => X) = (0.325, 0.327);
    if (~S0 & S1) (A2 => X) = (0.314, 0.315);
    if (S0 & S1) (A3 => X) = (0.316, 0.312);
    if (~A0 & A1 & ~S1 | ~A2 & A3 & S1) (S0 => X) = (0.390, 0.385);
    if (A0 & ~A1 & ~S1 | A2 & ~A3 & S1) (S0 => X) = (0.356, 0.363);
    if (~A0 & A2 & ~S0 | ~A1 & A3 & S0) (S1 => X) = (0.337, 0.339);
    if (A0 & ~A2 & ~S0 | A1 & ~A3 & S0) (S1 => X) = (0.301, 0.298);
  endspecify
endmodule
