// Lock detector
`timescale 1ns / 1ps

// The count test compares reference edges with modulator steps since the
// last divider release. The step count arrives in Gray code through two
// flops, so in lock the difference reads LATENCY (the feedback edge trails
// its reference edge) or LATENCY - 1 (it leads). The first two cycles after
// a release are not judged, because the synchroniser still holds zero.
//
// The phase test samples the detector's outputs. dn high on the rising
// reference edge means the feedback edge came first. up still high on the
// falling reference edge means the feedback edge is more than half a
// reference period late (5.0 ns, or 7.6 to 8.0 divider-input periods from
// 3.05 to 3.20 GHz). The bleed and the modulator keep the feedback edge
// between about 0.2 and 3.0 ns late in lock.
module lock_detect #(
    parameter int GOOD_CYCLES = 64,
    parameter int PHASE_FAILS = 4,
    parameter int LATENCY     = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic [7:0] step_gray,
    input  logic       up,
    input  logic       dn,
    output logic       good,
    output logic       count_lost,
    output logic       phase_lost
);

    logic [7:0] ref_count, gray_meta, gray_sync, step_binary;
    logic       late_sample, late_meta, late, early_meta, early;
    logic [7:0] difference;
    logic [6:0] good_run;
    logic [2:0] phase_fail_run;
    logic       count_ok, phase_ok;
    logic [1:0] startup;
    logic       counts_valid;

    // Bring the step count across
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= step_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        step_binary[7] = gray_sync[7];
        for (int bit_index = 6; bit_index >= 0; bit_index--)
            step_binary[bit_index] = step_binary[bit_index + 1] ^ gray_sync[bit_index];
    end

    // Sample up on the falling edge, then move both samples to the rising edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            late_sample <= 1'b0;
        else
            late_sample <= up;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            late_meta  <= 1'b0;
            late       <= 1'b0;
            early_meta <= 1'b0;
            early      <= 1'b0;
        end else begin
            late_meta  <= late_sample;
            late       <= late_meta;
            early_meta <= dn;
            early      <= early_meta;
        end
    end

    // Judge each reference cycle
    assign difference = ref_count - step_binary - 8'(LATENCY);
    assign count_ok   = difference == 8'd0 || difference == 8'd1 || difference == 8'hFF || !counts_valid;
    assign phase_ok   = !late && !early;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            startup        <= '0;
            ref_count      <= '0;
            good_run       <= '0;
            phase_fail_run <= '0;
            count_lost     <= 1'b0;
        end else if (clear) begin
            startup        <= '0;
            ref_count      <= '0;
            good_run       <= '0;
            phase_fail_run <= '0;
            count_lost     <= 1'b0;
        end else begin
            if (!counts_valid)
                startup <= startup + 2'd1;
            ref_count  <= ref_count + 8'd1;
            count_lost <= !count_ok;
            if (count_ok && phase_ok) begin
                if (good_run != 7'(GOOD_CYCLES))
                    good_run <= good_run + 7'd1;
            end else begin
                good_run <= '0;
            end
            if (phase_ok)
                phase_fail_run <= '0;
            else if (phase_fail_run != 3'(PHASE_FAILS))
                phase_fail_run <= phase_fail_run + 3'd1;
        end
    end

    assign counts_valid = startup == 2'd2;
    assign good       = good_run == 7'(GOOD_CYCLES);
    assign phase_lost = phase_fail_run == 3'(PHASE_FAILS);

endmodule
