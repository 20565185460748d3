// Outputs wired straight to inputs, so mapping leaves no cell.
module feedthrough (
    input  wire [1:0] a,
    output wire [1:0] y
);

    assign y = a;

endmodule
