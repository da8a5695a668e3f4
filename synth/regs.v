// Registers for the flop mapping check
module regs (
    input  wire       clk,
    input  wire [3:0] d,
    input  wire       d_fall,
    output reg  [3:0] q,
    output reg        q_fall
);

    always @(posedge clk)
        q <= d;

    always @(negedge clk)
        q_fall <= d_fall;

endmodule
