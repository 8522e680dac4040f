// Test input: techmap without the four-way select rule
module \$_NOT_ (input A, output Y);
    INV_8 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    MUX2_4 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
    XOR2_4 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

module \$_AND_ (input A, input B, output Y);
    GDIAND2_4 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
