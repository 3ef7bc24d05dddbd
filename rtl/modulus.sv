// Divider modulus register
`timescale 1ns / 1ps

// The modulus changes on the rising edge of the divider output, one
// clock-to-output delay after it, and then stays for the whole cycle.
// The divider chain must read m0..m4 no earlier than that delay after the
// rising edge of fb. Reset loads 16 because the integer part is not a
// constant that an asynchronous reset can load.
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
