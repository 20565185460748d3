// Four NAND gates registered on the rising clock edge.
module nand_register (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output reg  [3:0] q
);

    always @(posedge clk)
        q <= ~(a & b);

endmodule
