// A 4-bit adder whose sum can be swapped for the NAND of its operands, mapped onto the library in CI.
module small (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        select,
    output [3:0] y,
    output       carry_out
);
    wire [4:0] sum = a + b + carry_in;

    assign y = select ? sum[3:0] : ~(a & b);
    assign carry_out = sum[4];
endmodule
