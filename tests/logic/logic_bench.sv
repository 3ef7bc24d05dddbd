// Logic testbench with a behavioural plant
`timescale 1ns / 1fs

// The oscillator is a phase accumulator of the divider-input clock (I), the
// divider counts its whole cycles, and the detector, pump and filter move the
// control voltage and the phase once per pulse. The filter is C1 in series
// with R1, so a pulse of width d moves the I phase by K Icp R1 d / 2 at once.
module logic_bench;

    // Clocks and bus
    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [2:0]  bus_address = '0;
    logic [15:0] bus_write_data = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_read_data;
    logic        standby = 1'b0;

    // Logic outputs
    logic        en, en_bias, rst_pfd, rst_div, hold, boost, out_en, lock;
    logic [1:0]  preset;
    logic [2:0]  trim, tail;
    logic [3:0]  coarse_code, medium_code;
    logic [4:0]  modulus;

    // Plant pins
    logic        fb = 1'b0, up = 1'b0, dn = 1'b0;

    // Plant settings, written by the Python bench
    int l_fh            = 1_600_000;
    int c_fixed_af      = 1_231_700;
    int c_coarse_af     = 47_700;
    int c_medium_af     = 10_400;
    int c_varactor_af   = 41_500;
    int varactor_mv     = 600;
    int gain_permille   = 1000;
    int offset_khz      = 0;
    int droop_uv_per_ms = 0;
    int start_phase_ppm = 0;
    int tail_step_khz   = 0;
    int reference_ppb   = 0;
    int measure         = 0;

    // Plant figures, read by the Python bench
    int psi_ppm         = -1;
    int ratio_error_ppb = 0;
    int te_min_ps       = 0;
    int te_max_ps       = 0;
    int slip            = 0;
    int osc_khz         = 0;
    int vtune_uv        = 0;
    int ref_edges       = 0;
    int te_mean_ps      = 0;
    int balance_ps      = 0;
    int pairs           = 0;
    int first_te_ps     = 0;
    int second_te_ps    = 0;
    int unsettled_ns    = 0;
    int average_min_ppb = 0;
    int average_max_ppb = 0;
    int tail_moves_running = 0;

    localparam real PI          = 3.14159265358979;
    localparam real UNIT_AMPS   = 110e-6 / 15.0;
    localparam real BLEED_SHARE = 0.153;
    localparam real C1          = 40e-12;
    localparam real R1          = 32e3;
    // boost shorts 45% of R1
    localparam real BOOST_KEEP  = 0.55;
    localparam real PRESET_TAU  = 100e-9;
    localparam real START_NS    = 20.0;
    localparam real RESET_NS    = 0.63;
    localparam real REF_NS      = 10.0;
    // a tail code taken with the core running recovers through the gate filter
    localparam real TAIL_TAU    = 2e-6;
    // relock is judged on the frequency over the last 64 reference cycles
    localparam int  AVERAGE_CYCLES = 64;
    localparam real RELOCK_ERROR   = 10e-6;

    real    t_last = 0.0, phase = 0.0, v1 = 0.6, fb_target = 0.0, c1_phase = 0.0;
    real    t_up = 0.0, t_dn = 0.0, sum_cos = 0.0, sum_sin = 0.0;
    real    phase_first = 0.0, phase_last = 0.0;
    real    te_min = 0.0, te_max = 0.0, te_sum = 0.0, average_min = 0.0, average_max = 0.0;
    real    tail_kick_hz = 0.0, tail_kick_at = 0.0;
    real    phase_history [AVERAGE_CYCLES];
    int     history_index = 0, history_fill = 0, te_count = 0;
    longint edge_first = 0, edge_last = 0, samples = 0;
    logic   osc_on = 1'b0, up_pending = 1'b0, dn_pending = 1'b0;
    int     refs_since = 0, fbs_since = 0;
    event   replan;

    always #5.0 ref_clk = ~ref_clk;

    pll_control dut (
        .ref_clk        (ref_clk),
        .fb             (fb),
        .rst_n          (rst_n),
        .bus_address    (bus_address),
        .bus_write_data (bus_write_data),
        .bus_write      (bus_write),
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

    // Tank frequency at a control voltage
    function automatic real tank_hz(input real vtune);
        real capacitance;
        capacitance = (c_fixed_af + coarse_code * c_coarse_af + medium_code * c_medium_af) * 1e-18
                    - c_varactor_af * 1e-18 * gain_permille / 1000.0 * varactor_mv / 1000.0
                      * $tanh((vtune - 0.6) / (varactor_mv / 1000.0));
        return 1.0 / (2.0 * PI * $sqrt(l_fh * 1e-15 * capacitance)) + offset_khz * 1e3
               + tail_kick_hz * $exp(-($realtime - tail_kick_at) * 1e-9 / TAIL_TAU);
    endfunction

    function automatic real pump_amps();
        return UNIT_AMPS * (7 + 2 * trim) * (boost ? 2.0 : 1.0);
    endfunction

    function automatic real r1_ohms();
        return boost ? BOOST_KEEP * R1 : R1;
    endfunction

    function automatic logic bleed_on();
        return en && !rst_pfd && preset == 2'b00 && !hold;
    endfunction

    function automatic real gain_at(input real vtune);
        return (tank_hz(vtune + 1e-3) - tank_hz(vtune - 1e-3)) / 2e-3;
    endfunction

    // C2 carries the bleed's ripple, so only its mean drop across R1 moves the frequency
    function automatic real oscillator_hz();
        if (bleed_on())
            return tank_hz(v1) - gain_at(v1) * BLEED_SHARE * pump_amps() * r1_ohms();
        return tank_hz(v1);
    endfunction

    function automatic real tap_volts();
        case (preset)
            2'b01:   return 0.45;
            2'b10:   return 0.60;
            default: return 0.75;
        endcase
    endfunction

    // Move the phase and the filter up to now
    task automatic advance();
        real seconds;
        seconds = ($realtime - t_last) * 1e-9;
        if (seconds > 0.0) begin
            if (osc_on) begin
                phase    = phase + oscillator_hz() / 2.0 * seconds;
                c1_phase = c1_phase + tank_hz(v1) / 2.0 * seconds;
            end
            if (preset != 2'b00)
                v1 = tap_volts() + (v1 - tap_volts()) * $exp(-seconds / PRESET_TAU);
            else if (hold)
                v1 = v1 + droop_uv_per_ms * 1e-3 * seconds;
            else if (bleed_on())
                v1 = v1 - BLEED_SHARE * pump_amps() * seconds / C1;
        end
        t_last = $realtime;
    endtask

    // Charge of one pump pulse, positive for up
    task automatic pulse(input real seconds);
        if (osc_on)
            phase = phase + gain_at(v1) * pump_amps() * r1_ohms() * seconds / 2.0;
        v1 = v1 + pump_amps() * seconds / C1;
        if (measure != 0) begin
            if (seconds * 1e9 < te_min) te_min = seconds * 1e9;
            if (seconds * 1e9 > te_max) te_max = seconds * 1e9;
            te_sum = te_sum + seconds * 1e9;
            te_count = te_count + 1;
        end

        // Keep the first two time errors after a detector release
        if (pairs == 0)
            first_te_ps = $rtoi(seconds * 1e12);
        else if (pairs == 1)
            second_te_ps = $rtoi(seconds * 1e12);
        pairs = pairs + 1;
    endtask

    // Track the frequency over the last 64 reference cycles, as its offset from
    // the setting less reference_ppb, the offset that the loop holds in lock. It
    // is taken from C1's voltage alone, because the pulses through R1 carry the
    // modulator's pattern, up to about 80 ppm over 64 cycles at FRAC 0x4CCD.
    task automatic track_frequency();
        real ratio, error;
        if (!osc_on) begin
            history_fill = 0;
            unsettled_ns = $rtoi($realtime);
        end else begin
            ratio = dut.integer_part + dut.fraction / 65536.0;
            if (history_fill == AVERAGE_CYCLES) begin
                error = (c1_phase - phase_history[history_index]) / (AVERAGE_CYCLES * ratio) - 1.0;
                if (measure != 0) begin
                    if (error < average_min) average_min = error;
                    if (error > average_max) average_max = error;
                end
                error = error - reference_ppb * 1e-9;
                if (error >= RELOCK_ERROR || error <= -RELOCK_ERROR)
                    unsettled_ns = $rtoi($realtime);
            end else begin
                history_fill = history_fill + 1;
                unsettled_ns = $rtoi($realtime);
            end
            phase_history[history_index] = c1_phase;
            history_index = (history_index + 1) % AVERAGE_CYCLES;
        end
    endtask

    // Start counting whole I cycles from the next one
    task automatic start_divider();
        fb_target = $floor(phase) + modulus;
        fbs_since = 0;
        refs_since = 0;
        -> replan;
    endtask

    // Reference edge: detector, figures
    always @(posedge ref_clk) begin
        real ratio, offset;
        advance();
        ref_edges = ref_edges + 1;
        if (!rst_pfd && en) begin
            if (dn_pending) begin
                pulse(-($realtime - t_dn) * 1e-9);
                dn_pending = 1'b0;
                up = 1'b1;
                up <= #(RESET_NS) 1'b0;
                dn <= #(RESET_NS) 1'b0;
            end else begin
                up_pending = 1'b1;
                t_up = $realtime;
                up = 1'b1;
            end
        end
        if (!rst_div && osc_on) begin
            refs_since = refs_since + 1;
            slip = refs_since - fbs_since;
        end
        track_frequency();
        if (measure != 0 && osc_on) begin
            ratio  = dut.integer_part + dut.fraction / 65536.0;
            offset = phase - ref_edges * ratio;
            offset = offset - $floor(offset);
            sum_cos = sum_cos + $cos(2.0 * PI * offset);
            sum_sin = sum_sin + $sin(2.0 * PI * offset);
            if (samples == 0) begin
                phase_first = phase;
                edge_first  = ref_edges;
            end
            phase_last = phase;
            edge_last  = ref_edges;
            samples    = samples + 1;
        end
        osc_khz  = $rtoi(oscillator_hz() / 1e3);
        vtune_uv = $rtoi(v1 * 1e6);
        -> replan;
    end

    // Start and close a measurement
    always @(measure) begin
        real psi, ratio;
        if (measure != 0) begin
            sum_cos = 0.0;
            sum_sin = 0.0;
            samples = 0;
            te_min  = 1e9;
            te_max  = -1e9;
            te_sum  = 0.0;
            te_count = 0;
            average_min = 1.0;
            average_max = -1.0;
        end else if (samples > 1) begin
            ratio = dut.integer_part + dut.fraction / 65536.0;
            psi = $atan2(sum_sin, sum_cos) / (2.0 * PI);
            if (psi < 0.0)
                psi = psi + 1.0;
            psi_ppm   = $rtoi(psi * 1e6);
            ratio_error_ppb = $rtoi(((phase_last - phase_first) / (edge_last - edge_first) / ratio - 1.0) * 1e9);
            te_min_ps = $rtoi(te_min * 1e3);
            te_max_ps = $rtoi(te_max * 1e3);
            te_mean_ps = te_count > 0 ? $rtoi(te_sum / te_count * 1e3) : 0;
            average_min_ppb = $rtoi(average_min * 1e9);
            average_max_ppb = $rtoi(average_max * 1e9);
        end else begin
            psi_ppm = -1;
        end
    end

    // Feedback edge: detector, next period
    task automatic feedback_edge();
        advance();
        phase = fb_target;
        fb = 1'b1;
        fb <= #2.0 1'b0;
        fbs_since = fbs_since + 1;
        if (!rst_pfd && en) begin
            if (up_pending) begin
                pulse(($realtime - t_up) * 1e-9);
                up_pending = 1'b0;
                dn = 1'b1;
                dn <= #(RESET_NS) 1'b0;
                up <= #(RESET_NS) 1'b0;
            end else begin
                dn_pending = 1'b1;
                t_dn = $realtime;
                dn = 1'b1;
            end
        end
        // The modulus read here is the one set after the previous edge
        fb_target = fb_target + modulus;
    endtask

    real wait_ns;

    initial forever begin
        if (!(osc_on && !rst_div)) begin
            @(replan);
        end else begin
            advance();
            wait_ns = (fb_target - phase) / (oscillator_hz() / 2.0) * 1e9;
            if (wait_ns > 1e-5) begin
                fork
                    #(wait_ns);
                    @(replan);
                join_any
                disable fork;
                advance();
            end
            // Fire within a few femtoseconds of the target, which the time step rounds
            if (osc_on && !rst_div && phase >= fb_target - 1e-4)
                feedback_edge();
        end
    end

    // Detector reset
    always @(posedge rst_pfd) begin
        up_pending = 1'b0;
        dn_pending = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        pairs = 0;
    end

    // Balance point, where the up pulse carries the bleed's charge of one reference period
    initial balance_ps = $rtoi(BLEED_SHARE * REF_NS * 1e3);

    // A tail code that moves with the core running kicks the frequency
    always @(tail) begin
        advance();
        if (osc_on) begin
            tail_moves_running = tail_moves_running + 1;
            tail_kick_hz = tail_kick_hz * $exp(-($realtime - tail_kick_at) * 1e-9 / TAIL_TAU) + tail_step_khz * 1e3;
            tail_kick_at = $realtime;
        end
        -> replan;
    end

    // Oscillator start and stop
    always @(en) begin
        advance();
        if (en) begin
            #(START_NS);
            if (en) begin
                advance();
                phase  = phase + start_phase_ppm * 1e-6;
                osc_on = 1'b1;
                if (!rst_div)
                    start_divider();
            end
        end else begin
            osc_on = 1'b0;
            -> replan;
        end
    end

    // Divider hold and release
    always @(rst_div) begin
        advance();
        if (!rst_div && osc_on)
            start_divider();
        else
            -> replan;
    end

    // Other controls that move the frequency
    always @(coarse_code or medium_code or preset or hold or boost or trim or offset_khz or gain_permille) begin
        advance();
        -> replan;
    end

endmodule
