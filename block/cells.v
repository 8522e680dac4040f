// Logic cell blackboxes
(* blackbox *)
module INV_8 (input A, output Y);
endmodule

(* blackbox *)
module MUX2_4 (input A0, input A1, input S, output X);
endmodule

(* blackbox *)
module MUX4_4 (input A0, input A1, input A2, input A3, input S0, input S1, output X);
endmodule

(* blackbox *)
module XOR2_4 (input A, input B, output X);
endmodule

(* blackbox *)
module GDIAND2_4 (input A, input B, output X);
endmodule
