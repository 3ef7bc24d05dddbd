// MASH-1-1-1 modulator
`timescale 1ns / 1ps

module mash (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [15:0]       fraction,
    output logic signed [3:0] y
);

    logic [15:0] residue1, residue2, residue3;
    logic        carry2_delayed, carry3_delayed, carry3_delayed2;
    logic [16:0] sum1, sum2, sum3;
    logic signed [3:0] next_y;

    // Add the fraction through three cascaded accumulators
    assign sum1 = {1'b0, residue1} + {1'b0, fraction};
    assign sum2 = {1'b0, residue2} + {1'b0, sum1[15:0]};
    assign sum3 = {1'b0, residue3} + {1'b0, sum2[15:0]};

    // Cancel the first two residues: c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    assign next_y = 4'(sum1[16])
                  + 4'(sum2[16]) - 4'(carry2_delayed)
                  + 4'(sum3[16]) - 4'({carry3_delayed, 1'b0}) + 4'(carry3_delayed2);

    // Hold every register while disabled
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue1        <= '0;
            residue2        <= '0;
            residue3        <= '0;
            carry2_delayed  <= 1'b0;
            carry3_delayed  <= 1'b0;
            carry3_delayed2 <= 1'b0;
            y               <= '0;
        end else if (enable) begin
            residue1        <= sum1[15:0];
            residue2        <= sum2[15:0];
            residue3        <= sum3[15:0];
            carry2_delayed  <= sum2[16];
            carry3_delayed  <= sum3[16];
            carry3_delayed2 <= carry3_delayed;
            y               <= next_y;
        end
    end

endmodule
