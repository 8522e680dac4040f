// TAP model, written by unfold-pass build from cells/TAP/TAP.cdl
module TAP (VGND, VPWR);
  input VGND;
  input VPWR;
endmodule
