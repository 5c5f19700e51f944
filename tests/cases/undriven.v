// an output that nothing drives, which Yosys warns about
module small (input a, output y, output z);
    assign y = ~a;
endmodule
