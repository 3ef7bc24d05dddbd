// PLL control logic
`timescale 1ns / 1ps

module pll_control #(
    parameter int SETTLE_CYCLES  = 256,
    parameter int SEARCH_WINDOW  = 1024,
    parameter int GAIN_WINDOW    = 16384,
    parameter int BOOST_CYCLES   = 300,
    parameter int RELOCK_CYCLES  = 500,
    // 4.5 us from the wake request, the worst corner's modelled relock (4.49 us) rounded up
    parameter int WAKE_RELOCK_CYCLES = 450,
    // 10 ms, the standby time from which relock is judged with the worst hot droop
    parameter int REFRESH_CYCLES = 1_000_000,
    parameter int GAIN_KHZ_PER_V = 40_000
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rst_n,

    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    input  logic        bus_write,
    output logic [15:0] bus_read_data,

    input  logic        standby,
    input  logic        up,
    input  logic        dn,

    output logic        en,
    output logic        en_bias,
    output logic        rst_pfd,
    output logic        rst_div,
    output logic [1:0]  preset,
    output logic        hold,
    output logic        boost,
    output logic [2:0]  trim,
    output logic [2:0]  tail,
    output logic [3:0]  coarse_code,
    output logic [3:0]  medium_code,
    output logic [4:0]  modulus,
    output logic        out_en,
    output logic        lock
);

    logic        rst_meta, rst_sync_n;
    logic [1:0]  standby_meta;
    logic        enable, standby_bit, band_override, trim_override, restart;
    logic [2:0]  trim_setting, tail_setting;
    logic [15:0] fraction, wake_phase, edge_count, step_phase;
    logic [4:0]  integer_part;
    logic [3:0]  forced_coarse, forced_medium, state;
    logic        searching, cal_fail;
    logic [7:0]  loss_count, step_gray;
    logic        mash_clear, book_clear, gate_request, count_request, release_now, wake_load, wake_armed;
    logic        gate_active, count_active;
    logic        good, count_lost, phase_lost;

    // Release reset on a reference edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // Synchronise the standby pin
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            standby_meta <= '0;
        else
            standby_meta <= {standby_meta[0], standby};
    end

    // Take a new tail code only while en is low, where the bypass sets the tail
    // gates, because a code taken with the core running starves the tail through
    // its gate filter for microseconds. A restarted search would run the core
    // too. The falling edge keeps the change off the edge that raises en.
    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            tail <= 3'd4;
        else if (!en)
            tail <= tail_setting;
    end

    registers register_block (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync_n),
        .address       (bus_address),
        .write_data    (bus_write_data),
        .write         (bus_write),
        .read_data     (bus_read_data),
        .enable        (enable),
        .standby       (standby_bit),
        .band_override (band_override),
        .trim_override (trim_override),
        .trim_setting  (trim_setting),
        .tail_setting  (tail_setting),
        .fraction      (fraction),
        .integer_part  (integer_part),
        .forced_coarse (forced_coarse),
        .forced_medium (forced_medium),
        .restart       (restart),
        .coarse_code   (coarse_code),
        .medium_code   (medium_code),
        .lock          (lock),
        .searching     (searching),
        .cal_fail      (cal_fail),
        .state         (state),
        .loss_count    (loss_count)
    );

    sequencer #(
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .SEARCH_WINDOW  (SEARCH_WINDOW),
        .GAIN_WINDOW    (GAIN_WINDOW),
        .BOOST_CYCLES   (BOOST_CYCLES),
        .RELOCK_CYCLES  (RELOCK_CYCLES),
        .WAKE_RELOCK_CYCLES (WAKE_RELOCK_CYCLES),
        .REFRESH_CYCLES (REFRESH_CYCLES),
        .GAIN_KHZ_PER_V (GAIN_KHZ_PER_V)
    ) control (
        .ref_clk         (ref_clk),
        .rst_n           (rst_sync_n),
        .enable          (enable),
        .standby_request (standby_bit | standby_meta[1]),
        .restart         (restart),
        .band_override   (band_override),
        .trim_override   (trim_override),
        .trim_setting    (trim_setting),
        .fraction        (fraction),
        .integer_part    (integer_part),
        .forced_coarse   (forced_coarse),
        .forced_medium   (forced_medium),
        .gate_active     (gate_active),
        .count_active    (count_active),
        .edge_count      (edge_count),
        .step_phase      (step_phase),
        .good            (good),
        .count_lost      (count_lost),
        .phase_lost      (phase_lost),
        .en              (en),
        .en_bias         (en_bias),
        .rst_pfd         (rst_pfd),
        .rst_div         (rst_div),
        .preset          (preset),
        .hold            (hold),
        .boost           (boost),
        .trim            (trim),
        .coarse_code     (coarse_code),
        .medium_code     (medium_code),
        .out_en          (out_en),
        .lock            (lock),
        .mash_clear      (mash_clear),
        .book_clear      (book_clear),
        .gate_request    (gate_request),
        .count_request   (count_request),
        .wake_phase      (wake_phase),
        .release_now     (release_now),
        .wake_load       (wake_load),
        .wake_armed      (wake_armed),
        .state           (state),
        .searching       (searching),
        .cal_fail        (cal_fail),
        .loss_count      (loss_count)
    );

    lock_detect lock_detector (
        .ref_clk    (ref_clk),
        .rst_n      (rst_sync_n),
        .clear      (release_now),
        .step_gray  (step_gray),
        .up         (up),
        .dn         (dn),
        .good       (good),
        .count_lost (count_lost),
        .phase_lost (phase_lost)
    );

    // The divider domain takes the raw reset, because fb is stopped while it is low
    divider_domain feedback (
        .fb            (fb),
        .rst_n         (rst_n),
        .mash_clear    (mash_clear),
        .book_clear    (book_clear),
        .wake_load     (wake_load),
        .wake_armed    (wake_armed),
        .gate_request  (gate_request),
        .count_request (count_request),
        .integer_part  (integer_part),
        .fraction      (fraction),
        .wake_phase    (wake_phase),
        .gate_active   (gate_active),
        .count_active  (count_active),
        .edge_count    (edge_count),
        .step_gray     (step_gray),
        .step_phase    (step_phase),
        .modulus       (modulus)
    );

endmodule
