// Yosys's fine-grained gates onto the library's cells; a two-input NAND is sg13g2_nand3_1 with C tied high.
module \$_NOT_ (input A, output Y);
    sg13g2_inv_2 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    sg13g2_nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

module \$_AOI3_ (input A, input B, input C, output Y);
    sg13g2_a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
    sg13g2_xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    sg13g2_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
