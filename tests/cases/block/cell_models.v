// Test input: behavioural models of the four logic cells
module INV_8 (input A, output Y);
    assign Y = ~A;
endmodule

module MUX2_4 (input A0, input A1, input S, output X);
    assign X = S ? A1 : A0;
endmodule

module XOR2_4 (input A, input B, output X);
    assign X = A ^ B;
endmodule

module GDIAND2_4 (input A, input B, output X);
    assign X = A & B;
endmodule
