// Two instances of a NAND leaf, so the mapping flattens a hierarchy.
module nand_leaf (
    input  wire a,
    input  wire b,
    output wire y
);

    assign y = ~(a & b);

endmodule

module nand_pair (
    input  wire [1:0] a,
    input  wire [1:0] b,
    output wire [1:0] y
);

    nand_leaf first (.a(a[0]), .b(b[0]), .y(y[0]));
    nand_leaf second (.a(a[1]), .b(b[1]), .y(y[1]));

endmodule
