// Control logic top for the standby co-simulation
`timescale 1ns / 1ps

// The bench's own wrapper around pll_control. The logic starts in CLOSE with
// the codes and trim chosen, as the gain step leaves it, so that the run skips
// the search. The standby pin is raised a set number of reference cycles after
// the first release and dropped a set number after en falls. The divider chain
// is behavioural: the analog side integrates the oscillator's excess phase and
// this top gives it the time error of the next feedback edge, in 1/65536 of a
// divider-input period, as the chain would count the moduli.
// The outputs are split into ports of 32 bits or fewer, because a run whose
// single 35-bit output changed a bit below the top hung at its first change.
module standby_top (
    input  logic [4:0]  sense,
    output logic [14:0] drive,
    output logic [19:0] edge_error
);

    logic        ref_clk, fb, mid, up, dn;
    logic        rst_n, ready;
    logic        standby, force_start, gate, armed, pending;
    logic signed [19:0] error_units;
    longint      total, next_modulus, mean_units, error_wide;
    int          edges, lock_cycles, standby_cycles, force_cycles, count_after_release, count_after_off;
    logic        released_once, slept, setting_valid;

    logic        en, en_bias, rst_pfd, rst_div, hold, boost, out_en, lock;
    logic [1:0]  preset;
    logic [2:0]  trim, tail;
    logic [3:0]  coarse_code, medium_code;
    logic [4:0]  modulus;
    logic [15:0] bus_read_data;

    // Split the input vector, first pin first
    assign ref_clk = sense[4];
    assign fb      = sense[3];
    assign mid     = sense[2];
    assign up      = sense[1];
    assign dn      = sense[0];

    pll_control #(
        // the first close is the bench's start, not a search's close, so it waits 64 cycles
        .RELOCK_CYCLES (64)
    ) dut (
        .ref_clk        (ref_clk),
        .fb             (fb),
        .rst_n          (rst_n),
        .bus_address    (3'd0),
        .bus_write_data (16'd0),
        .bus_write      (1'b0),
        .bus_read_data  (bus_read_data),
        .standby        (standby),
        .up             (up),
        .dn             (dn),
        .en             (en),
        .en_bias        (en_bias),
        .rst_pfd        (rst_pfd),
        .rst_div        (rst_div),
        .preset         (preset),
        .hold           (hold),
        .boost          (boost),
        .trim           (trim),
        .tail           (tail),
        .coarse_code    (coarse_code),
        .medium_code    (medium_code),
        .modulus        (modulus),
        .out_en         (out_en),
        .lock           (lock)
    );

    // Read the run's timing
    initial begin
        setting_valid = 1'b1;
        if (!$value$plusargs("lock_cycles=%d", lock_cycles) || lock_cycles < 70) begin
            $display("error: standby_top needs +lock_cycles=N with N of 70 or more");
            setting_valid = 1'b0;
        end
        if (!$value$plusargs("standby_cycles=%d", standby_cycles) || standby_cycles < 4) begin
            $display("error: standby_top needs +standby_cycles=N with N of 4 or more");
            setting_valid = 1'b0;
        end
        if (!$value$plusargs("force_cycles=%d", force_cycles) || force_cycles >= standby_cycles - 2) begin
            $display("error: standby_top needs +force_cycles=N, at least 3 under standby_cycles");
            setting_valid = 1'b0;
        end
    end

    // Reset, then place the logic where the gain step leaves it
    initial begin
        ready         = 1'b0;
        standby       = 1'b0;
        force_start   = 1'b0;
        released_once = 1'b0;
        slept         = 1'b0;
        rst_n         = 1'b1;
        #0.01 rst_n   = 1'b0;
        #0.01 rst_n   = 1'b1;
        dut.rst_meta                     = 1'b1;
        dut.rst_sync_n                   = 1'b1;
        dut.register_block.enable        = 1'b1;
        dut.register_block.band_override = 1'b1;
        dut.register_block.trim_override = 1'b1;
        dut.control.state       = 4'd5;
        dut.control.step        = 4'd0;
        dut.control.timer       = '0;
        dut.control.close_timer = 16'd32768;
        dut.control.en          = 1'b1;
        dut.control.en_bias     = 1'b1;
        dut.control.rst_pfd     = 1'b1;
        dut.control.rst_div     = 1'b1;
        dut.control.preset      = 2'b00;
        dut.control.hold        = 1'b0;
        ready = 1'b1;
        $display("standby_top: logic placed in CLOSE at %0.3f ns, fraction %0d, integer %0d",
                 $realtime, dut.fraction, dut.integer_part);
    end

    assign mean_units = 65536 * longint'(dut.integer_part) + longint'(dut.fraction);

    // Run the behavioural chain: the first two periods take the value loaded at the release
    always @(negedge rst_div) begin
        total       = longint'(modulus);
        edges       = 0;
        gate        = 1'b0;
        armed       = 1'b1;
        pending     = 1'b0;
        error_wide  = 65536 * total - mean_units;
        error_units = 20'(error_wide);
        $display("standby_top: divider released at %0.3f ns with modulus %0d, wake phase %0d",
                 $realtime, modulus, dut.wake_phase);
    end

    always @(posedge rst_div) begin
        gate    = 1'b0;
        armed   = 1'b0;
        pending = 1'b0;
    end

    // Take the value presented through this period, which the chain runs one period later
    always @(posedge fb) begin
        if (gate && !rst_div) begin
            next_modulus = longint'(modulus);
            edges        = edges + 1;
            pending      = 1'b1;
        end
    end

    // Move the next edge half a period after this one, away from any edge
    always @(posedge mid) begin
        if (!rst_div) begin
            if (armed) begin
                gate  = 1'b1;
                armed = 1'b0;
            end else if (pending) begin
                total      = total + next_modulus;
                error_wide = 65536 * total - longint'(edges + 1) * mean_units;
                pending    = 1'b0;
                if (error_wide >= 524288 || error_wide < -524288) begin
                    $display("error: standby_top edge error %0d units is outside 20 bits", error_wide);
                    setting_valid = 1'b0;
                end
                error_units = 20'(error_wide);
            end
        end
    end

    // Raise the standby pin after the first close, drop it after a short standby
    always @(posedge ref_clk) begin
        if (!rst_div && !released_once) begin
            released_once       <= 1'b1;
            count_after_release <= 0;
        end else if (released_once && !slept) begin
            count_after_release <= count_after_release + 1;
            if (count_after_release + 1 == lock_cycles)
                standby <= 1'b1;
        end
        if (slept) begin
            count_after_off <= count_after_off + 1;
            if (count_after_off + 1 == 1)
                force_start <= 1'b1;
            if (count_after_off + 1 == 1 + force_cycles)
                force_start <= 1'b0;
            if (count_after_off + 1 == standby_cycles) begin
                standby <= 1'b0;
                $display("standby_top: standby pin falls at %0.3f ns", $realtime);
            end
        end
    end

    // Keep the state that standby holds, for the relock model's same case
    always @(negedge en) begin
        if (ready && !slept) begin
            slept           = 1'b1;
            count_after_off = 0;
            $display("standby_top: en falls at %0.3f ns", $realtime);
            $display("standby_top: held residues %0d %0d %0d carries %0d %0d %0d output %0d",
                     dut.feedback.modulator.residue1, dut.feedback.modulator.residue2,
                     dut.feedback.modulator.residue3, dut.feedback.modulator.carry2_delayed,
                     dut.feedback.modulator.carry3_delayed, dut.feedback.modulator.carry3_delayed2,
                     dut.feedback.modulator.y);
        end
    end

    always @(posedge lock)
        $display("standby_top: lock rises at %0.3f ns", $realtime);

    // Drive the start's levels until the logic is placed, and unknowns after a wrong setting
    assign drive = !setting_valid ? 'x :
                   !ready ? {1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 2'b00, 3'd4, 1'b0, 1'b0, 1'b0, 1'b0} :
                   {en, en_bias, rst_pfd, rst_div, hold, boost, preset, trim, lock, standby, gate, force_start};
    assign edge_error = !setting_valid ? 'x : !ready ? 20'd0 : error_units;

endmodule
