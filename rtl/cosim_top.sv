// Modulator top for co-simulation
`timescale 1ns / 1ps

module cosim_top (
    input  logic [1:0] control,
    output logic [4:0] m
);

    logic              clk, rst_n;
    logic [15:0]       fraction;
    logic [4:0]        integer_part;
    logic signed [3:0] y;
    logic [4:0]        modulus_q;
    logic              setting_valid;
    int                fraction_value, integer_value;

    // Split the input vector, first pin first
    assign clk   = control[1];
    assign rst_n = control[0];

    // Read the setting of this run from the simulator arguments
    initial begin
        setting_valid = 1'b1;
        if (!$value$plusargs("fraction=%d", fraction_value)) begin
            $display("error: cosim_top needs +fraction=N with N from 0 to 65535");
            setting_valid = 1'b0;
        end else if (fraction_value < 0 || fraction_value > 65535) begin
            $display("error: cosim_top fraction %0d is outside 0 to 65535", fraction_value);
            setting_valid = 1'b0;
        end
        if (!$value$plusargs("integer=%d", integer_value)) begin
            $display("error: cosim_top needs +integer=N with N from 8 to 31");
            setting_valid = 1'b0;
        end else if (integer_value < 8 || integer_value > 31) begin
            $display("error: cosim_top integer %0d is outside 8 to 31", integer_value);
            setting_valid = 1'b0;
        end
        if (setting_valid)
            $display("cosim_top: fraction %0d, integer %0d", fraction_value, integer_value);
    end

    assign fraction     = fraction_value[15:0];
    assign integer_part = integer_value[4:0];

    mash modulator (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (1'b1),
        .fraction (fraction),
        .y        (y)
    );

    modulus divider_modulus (
        .clk          (clk),
        .rst_n        (rst_n),
        .integer_part (integer_part),
        .y            (y),
        .modulus      (modulus_q)
    );

    // Flag a modulus that would leave 8 to 31 and wrap in five bits
    always @(posedge clk) begin
        if (rst_n && setting_valid && (integer_value + y < 8 || integer_value + y > 31)) begin
            $display("error: cosim_top modulus %0d + %0d is outside 8 to 31", integer_value, y);
            setting_valid <= 1'b0;
        end
    end

    // Drive unknowns after a wrong setting, so that no run can pass
    assign m = setting_valid ? modulus_q : 'x;

endmodule
