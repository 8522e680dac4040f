// Gate and select to cell techmap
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

module four_way_select (input [3:0] choices, input [1:0] choice, output chosen);
    MUX4_4 _TECHMAP_REPLACE_ (
        .A0(choices[0]), .A1(choices[1]), .A2(choices[2]), .A3(choices[3]),
        .S0(choice[0]), .S1(choice[1]), .X(chosen)
    );
endmodule
