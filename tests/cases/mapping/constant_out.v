// One NAND output beside two outputs that reduce to constants.
module constant_out (
    input  wire a,
    input  wire b,
    output wire y,
    output wire high,
    output wire low
);

    assign y = ~(a & b);
    assign high = a | ~a;
    assign low = 1'b0;

endmodule
