// Divider modulus register
`timescale 1ns / 1ps

// The modulus changes on the rising edge of the divider output (fb), one
// clock-to-output delay after it (0.4 ns at typical with the co-simulation
// buffers). The divider chain accepts a change from the rising edge of fb
// until 2.8 ns after it (chain bench, least over the corners) and uses the new
// value from the next rising edge.
// Reset loads 16, because an asynchronous reset cannot load the integer part.
module modulus (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        integer_part,
    input  logic signed [3:0] y,
    output logic [4:0]        modulus
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            modulus <= 5'd16;
        else
            modulus <= integer_part + 5'($signed(y));
    end

endmodule
