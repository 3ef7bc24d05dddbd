// Divider-domain logic
`timescale 1ns / 1ps

// Every flop here runs on fb. The ref-domain controls mash_clear, book_clear
// and wake_load act asynchronously. The sequencer changes the first two only
// while the divider is held in reset, and raises and drops wake_load on the
// edges that raise and release rst_div, so fb has no edge near any release.
// wake_armed changes only on edges that leave rst_div high.
module divider_domain #(
    // INT + 1 for the chain's first two periods after a wake, chosen on the
    // relock model's worst case over the three corners
    parameter int WAKE_OFFSET = 1
) (
    input  logic              fb,
    input  logic              rst_n,
    input  logic              mash_clear,
    input  logic              book_clear,
    input  logic              wake_load,
    input  logic              wake_armed,
    input  logic              gate_request,
    input  logic              count_request,
    input  logic [4:0]        integer_part,
    input  logic [15:0]       fraction,
    input  logic [15:0]       wake_phase,
    output logic              gate_active,
    output logic              count_active,
    output logic [15:0]       edge_count,
    output logic [7:0]        step_gray,
    output logic [15:0]       step_phase,
    output logic [4:0]        modulus
);

    logic              gate_meta, gate_sync;
    logic              count_meta, count_sync;
    logic              first_done;
    logic [7:0]        step_count;
    logic [15:0]       step_fraction;
    logic signed [3:0] y;
    logic              mash_rst_n, book_rst_n, step;
    logic              wake_first;
    logic [5:0]        wake_sum;
    logic [4:0]        wake_modulus, register_modulus;

    assign mash_rst_n = rst_n & ~mash_clear;
    assign book_rst_n = rst_n & ~book_clear;

    // Synchronise the gate request, cleared before each divider release
    always_ff @(posedge fb or negedge book_rst_n) begin
        if (!book_rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
        end else begin
            gate_meta <= gate_request;
            gate_sync <= gate_meta;
        end
    end

    assign gate_active = gate_sync;
    assign step        = ~gate_sync;

    // Add the wake phase on the first step after a release only
    assign step_fraction = first_done ? fraction : fraction + wake_phase;

    mash modulator (
        .clk      (fb),
        .rst_n    (mash_rst_n),
        .enable   (step),
        .fraction (step_fraction),
        .y        (y)
    );

    modulus divider_modulus (
        .clk          (fb),
        .rst_n        (rst_n),
        .integer_part (integer_part),
        .y            (y),
        .modulus      (register_modulus)
    );

    // Present the wake modulus from standby entry until the first fb edge after
    // the release. The chain runs its first two periods at the value that it
    // loads at the release, so the modulator's held output sets only the third.
    // The register takes over one clock-to-output delay after that edge, inside
    // the chain's change window.
    always_ff @(posedge fb or posedge wake_load) begin
        if (wake_load)
            wake_first <= 1'b1;
        else
            wake_first <= 1'b0;
    end

    // Keep the wake modulus inside the chain's 8 to 31. wake_armed stays low
    // from reset to the first standby, while wake_first may still be unknown,
    // so a cold start loads the register's 16.
    assign wake_sum     = {1'b0, integer_part} + 6'(WAKE_OFFSET);
    assign wake_modulus = wake_sum > 6'd31 ? 5'd31 : wake_sum[4:0];
    assign modulus      = wake_first && wake_armed ? wake_modulus : register_modulus;

    // Count modulator steps and their phase since the last release
    always_ff @(posedge fb or negedge book_rst_n) begin
        if (!book_rst_n) begin
            first_done <= 1'b0;
            step_count <= '0;
            step_gray  <= '0;
            step_phase <= '0;
        end else if (step) begin
            first_done <= 1'b1;
            step_count <= step_count + 8'd1;
            step_gray  <= (step_count + 8'd1) ^ ((step_count + 8'd1) >> 1);
            step_phase <= step_phase + fraction;
        end
    end

    // Count feedback edges while the synchronised request is high
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count_meta   <= 1'b0;
            count_sync   <= 1'b0;
            count_active <= 1'b0;
            edge_count   <= '0;
        end else begin
            count_meta   <= count_request;
            count_sync   <= count_meta;
            count_active <= count_sync;
            if (count_sync && !count_active)
                edge_count <= 16'd1;
            else if (count_sync && edge_count != 16'hFFFF)
                edge_count <= edge_count + 16'd1;
        end
    end

endmodule
