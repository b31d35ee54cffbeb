module comparator (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       equal,
    output wire       greater,
    output wire       parity
);

    assign equal = a == b;
    assign greater = a > b;
    assign parity = ^{a, b};

endmodule
