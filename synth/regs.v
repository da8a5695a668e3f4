// Four-bit register for the flop mapping check
module regs (
    input  wire       clk,
    input  wire [3:0] d,
    output reg  [3:0] q
);

    always @(posedge clk)
        q <= d;

endmodule
