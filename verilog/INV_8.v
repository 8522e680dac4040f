// INV_8 model, written by unfold-pass build from cells/INV_8/recipe.toml, specify delays by python -m unfold_pass.specify from unfold15t__tt_025C_1v80.lib
module INV_8 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.137, 0.136);
  endspecify
endmodule
