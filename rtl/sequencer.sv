// Start-up, calibration and standby sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES    = 64,
    parameter int SETTLE_CYCLES  = 256,
    parameter int SEARCH_WINDOW  = 1024,
    parameter int GAIN_WINDOW    = 16384,
    parameter int CLOSE_WINDOWS  = 32,
    parameter int WAKE_CYCLES    = 16,
    parameter int BOOST_CYCLES   = 300,
    parameter int RELOCK_CYCLES  = 500,
    parameter int WAKE_RELOCK_CYCLES = 450,
    parameter int REFRESH_CYCLES = 1_000_000,
    parameter int GAIN_KHZ_PER_V = 40_000,
    parameter int TAP_STEP_MV    = 150,
    parameter int REF_KHZ        = 100_000
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        standby_request,
    input  logic        restart,
    input  logic        band_override,
    input  logic        trim_override,
    input  logic [2:0]  trim_setting,
    input  logic [15:0] fraction,
    input  logic [4:0]  integer_part,
    input  logic [3:0]  forced_coarse,
    input  logic [3:0]  forced_medium,

    input  logic        gate_active,
    input  logic        count_active,
    input  logic [15:0] edge_count,
    input  logic [15:0] step_phase,
    input  logic        good,
    input  logic        count_lost,
    input  logic        phase_lost,

    output logic        en,
    output logic        en_bias,
    output logic        rst_pfd,
    output logic        rst_div,
    output logic [1:0]  preset,
    output logic        hold,
    output logic        boost,
    output logic [2:0]  trim,
    output logic [3:0]  coarse_code,
    output logic [3:0]  medium_code,
    output logic        out_en,
    output logic        lock,

    output logic        mash_clear,
    output logic        book_clear,
    output logic        gate_request,
    output logic        count_request,
    output logic [15:0] wake_phase,
    output logic        release_now,
    output logic        wake_load,
    output logic        wake_armed,

    output logic [3:0]  state,
    output logic        searching,
    output logic        cal_fail,
    output logic [7:0]  loss_count
);

    localparam logic [3:0] RESET = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, GAIN = 4'd3, CAL_FAIL = 4'd4,
                           CLOSE = 4'd5, LOCKED = 4'd6, STANDBY = 4'd7, WAKE = 4'd8;

    // Preset taps of the pump (preset1, preset0)
    localparam logic [1:0] TAP_NONE = 2'b00, TAP_LOW = 2'b01, TAP_MID = 2'b10, TAP_HIGH = 2'b11;

    // Steps inside a state
    localparam logic [3:0] STEP_START = 4'd0, STEP_FIRST = 4'd1, STEP_COARSE = 4'd2, STEP_COARSE_WAIT = 4'd3,
                           STEP_MEDIUM = 4'd4, STEP_MEDIUM_WAIT = 4'd5, STEP_NEAR = 4'd6,
                           STEP_NEAR_LOW = 4'd7, STEP_NEAR_HIGH = 4'd8;
    localparam logic [3:0] STEP_MID = 4'd1, STEP_OTHER = 4'd2, STEP_TRIM = 4'd3;
    localparam logic [3:0] STEP_HOLD = 4'd0, STEP_CLEAR = 4'd1, STEP_OPEN = 4'd2, STEP_RELEASE = 4'd3, STEP_RUN = 4'd4;
    localparam logic [3:0] STEP_GATE = 4'd0, STEP_OFF = 4'd1, STEP_IDLE = 4'd2;

    // Measurement phases
    localparam logic [1:0] MEASURE_IDLE = 2'd0, MEASURE_SETTLE = 2'd1, MEASURE_WINDOW = 2'd2, MEASURE_DRAIN = 2'd3;

    // The gain counts are scaled by INT * 65536 / GAIN_WINDOW, so the product of
    // the tap difference and 7 + 2 trim at the nominal gain and trim 4 is this.
    localparam longint NOMINAL_PRODUCT = longint'(GAIN_KHZ_PER_V) * TAP_STEP_MV * 15 * 65536
                                         / (longint'(2) * REF_KHZ * 1000);
    localparam int SEARCH_SHIFT = 16 - $clog2(SEARCH_WINDOW);
    localparam int GAIN_SHIFT   = 16 - $clog2(GAIN_WINDOW);
    localparam int DRAIN_LIMIT  = 32;

    logic [3:0]  step;
    logic [19:0] timer;
    logic [15:0] close_timer;
    logic [8:0]  boost_timer;
    logic [9:0]  relock_timer;
    logic        restart_pending;

    logic [1:0]  measure_phase;
    logic        measure_long, measure_done, measure_seen;
    logic [16:0] measure_timer;
    logic [15:0] count_value;
    logic [26:0] measured, ratio;

    logic [3:0]  low, high, middle;
    logic [26:0] scaled_low, scaled_high, scaled_mid, scaled_other;
    logic        valid_low, valid_high;
    logic [1:0]  other_tap, close_tap;
    logic signed [27:0] gain_difference;
    logic [26:0] gain_scaled;
    logic [2:0]  trim_index, trim_chosen;
    logic [20:0] count_times_integer;
    logic [4:0]  trim_factor;
    logic [31:0] product, product_error, best_error;

    logic [1:0]  gate_meta, count_meta;
    logic        gate_ack, count_ack;
    logic [15:0] ref_phase, step_phase_held;

    // Bring the divider-domain handshakes across
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta  <= '0;
            count_meta <= '0;
        end else begin
            gate_meta  <= {gate_meta[0], gate_active};
            count_meta <= {count_meta[0], count_active};
        end
    end

    assign gate_ack  = gate_meta[1];
    assign count_ack = count_meta[1];

    // Scale a count to compare it with INT * 65536 + FRAC
    assign ratio    = {6'd0, integer_part, fraction};
    assign count_times_integer = count_value * integer_part;
    assign measured = measure_long ? 27'(count_times_integer) << GAIN_SHIFT
                                   : 27'(count_times_integer) << SEARCH_SHIFT;
    assign middle   = 4'((5'(low) + 5'(high) + 5'd1) >> 1);

    // Price one pump trim against the nominal gain-current product
    assign gain_difference = other_tap == TAP_HIGH ? $signed({1'b0, measured}) - $signed({1'b0, scaled_mid})
                                                   : $signed({1'b0, scaled_mid}) - $signed({1'b0, measured});
    assign trim_factor   = 5'd7 + {1'b0, trim_index, 1'b0};
    assign product       = gain_scaled * trim_factor;
    assign product_error = product > 32'(NOMINAL_PRODUCT) ? product - 32'(NOMINAL_PRODUCT)
                                                          : 32'(NOMINAL_PRODUCT) - product;

    assign release_now = (state == CLOSE && step == STEP_RELEASE) ||
                         (state == WAKE && timer == 20'(WAKE_CYCLES - 1) && !restart_pending && !restart);

    assign trim      = trim_override ? trim_setting : trim_chosen;
    assign boost     = boost_timer != '0;
    assign searching = state == SEARCH || state == GAIN;
    assign lock      = state == LOCKED;
    assign out_en    = !standby_request;

    // Start a count at the present codes and preset
    task automatic start_measure(input logic long_window);
        measure_phase <= MEASURE_SETTLE;
        measure_long  <= long_window;
        measure_timer <= 17'(SETTLE_CYCLES);
        count_request <= 1'b0;
    endtask

    // Run the oscillator and divider in integer mode with the pump off
    task automatic enter_search();
        state         <= SEARCH;
        step          <= STEP_START;
        en            <= 1'b1;
        en_bias       <= 1'b1;
        rst_div       <= 1'b0;
        rst_pfd       <= 1'b1;
        preset        <= TAP_MID;
        hold          <= 1'b0;
        boost_timer   <= '0;
        relock_timer  <= '0;
        restart_pending <= 1'b0;
        mash_clear    <= 1'b1;
        book_clear    <= 1'b0;
        gate_request  <= 1'b1;
        count_request <= 1'b0;
        wake_load     <= 1'b0;
        measure_phase <= MEASURE_IDLE;
    endtask

    // Hold the divider and detector before a release
    task automatic enter_hold();
        state        <= CLOSE;
        step         <= STEP_HOLD;
        timer        <= 20'(SETTLE_CYCLES);
        rst_div      <= 1'b1;
        rst_pfd      <= 1'b1;
        gate_request <= 1'b1;
    endtask

    // Gate the modulator, then power down
    task automatic enter_standby();
        state        <= STANDBY;
        step         <= STEP_GATE;
        timer        <= 20'd16;
        gate_request <= 1'b1;
        rst_pfd      <= 1'b1;
        hold         <= 1'b1;
        boost_timer  <= '0;
    endtask

    // Count edges over one window
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            measure_done  <= 1'b0;
            measure_seen  <= 1'b0;
            count_value   <= '0;
        end else begin
            measure_done <= 1'b0;
            if (measure_phase == MEASURE_WINDOW)
                measure_seen <= measure_seen | count_ack;
            else if (measure_phase == MEASURE_SETTLE)
                measure_seen <= 1'b0;
            if (measure_phase == MEASURE_DRAIN && (!count_ack || measure_timer == '0)) begin
                measure_done <= 1'b1;
                count_value  <= measure_seen ? edge_count : 16'd0;
            end
        end
    end

    // Track the phase that the modulator's first stage would reach
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_phase  <= '0;
            wake_phase <= '0;
        end else if (release_now) begin
            ref_phase  <= '0;
            wake_phase <= state == WAKE ? ref_phase + fraction - step_phase_held : 16'd0;
        end else begin
            ref_phase  <= ref_phase + fraction;
        end
    end

    // Sequence the loop
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= RESET;
            step            <= STEP_START;
            timer           <= '0;
            close_timer     <= '0;
            boost_timer     <= '0;
            relock_timer    <= '0;
            restart_pending <= 1'b0;
            en              <= 1'b0;
            en_bias         <= 1'b0;
            rst_pfd         <= 1'b1;
            rst_div         <= 1'b1;
            preset          <= TAP_NONE;
            hold            <= 1'b0;
            coarse_code     <= '0;
            medium_code     <= '0;
            mash_clear      <= 1'b1;
            book_clear      <= 1'b0;
            gate_request    <= 1'b1;
            count_request   <= 1'b0;
            wake_load       <= 1'b0;
            wake_armed      <= 1'b0;
            measure_phase   <= MEASURE_IDLE;
            measure_long    <= 1'b0;
            measure_timer   <= '0;
            low             <= '0;
            high            <= '0;
            scaled_low      <= '0;
            scaled_high     <= '0;
            scaled_mid      <= '0;
            scaled_other    <= '0;
            valid_low       <= 1'b0;
            valid_high      <= 1'b0;
            other_tap       <= TAP_MID;
            close_tap       <= TAP_MID;
            gain_scaled     <= '0;
            trim_index      <= '0;
            trim_chosen     <= 3'd4;
            best_error      <= '1;
            step_phase_held <= '0;
            cal_fail        <= 1'b0;
            loss_count      <= '0;
        end else begin
            if (timer != '0)
                timer <= timer - 20'd1;
            if (boost_timer != '0)
                boost_timer <= boost_timer - 9'd1;
            if (relock_timer != '0)
                relock_timer <= relock_timer - 10'd1;

            // Advance a running count
            case (measure_phase)
                MEASURE_SETTLE:
                    if (measure_timer != '0) begin
                        measure_timer <= measure_timer - 17'd1;
                    end else if (!count_ack) begin
                        measure_phase <= MEASURE_WINDOW;
                        measure_timer <= measure_long ? 17'(GAIN_WINDOW - 1) : 17'(SEARCH_WINDOW - 1);
                        count_request <= 1'b1;
                    end
                MEASURE_WINDOW:
                    if (measure_timer != '0) begin
                        measure_timer <= measure_timer - 17'd1;
                    end else begin
                        measure_phase <= MEASURE_DRAIN;
                        measure_timer <= 17'(DRAIN_LIMIT);
                        count_request <= 1'b0;
                    end
                MEASURE_DRAIN:
                    if (!count_ack || measure_timer == '0)
                        measure_phase <= MEASURE_IDLE;
                    else
                        measure_timer <= measure_timer - 17'd1;
                default: ;
            endcase

            if (!enable) begin
                // Power down and clear the codes
                state         <= RESET;
                step          <= STEP_START;
                en            <= 1'b0;
                en_bias       <= 1'b0;
                rst_pfd       <= 1'b1;
                rst_div       <= 1'b1;
                preset        <= TAP_NONE;
                hold          <= 1'b0;
                boost_timer   <= '0;
                relock_timer  <= '0;
                coarse_code   <= '0;
                medium_code   <= '0;
                mash_clear    <= 1'b1;
                book_clear    <= 1'b0;
                gate_request  <= 1'b1;
                count_request <= 1'b0;
                wake_load     <= 1'b0;
                wake_armed    <= 1'b0;
                measure_phase <= MEASURE_IDLE;
                cal_fail      <= 1'b0;
                restart_pending <= 1'b0;
            end else begin
                case (state)
                    RESET: begin
                        state   <= BIAS;
                        en_bias <= 1'b1;
                        timer   <= 20'(BIAS_CYCLES);
                    end

                    BIAS:
                        if (timer == '0)
                            enter_search();

                    SEARCH:
                        if (restart) begin
                            enter_search();
                        end else case (step)
                            STEP_START:
                                if (band_override) begin
                                    coarse_code <= forced_coarse;
                                    medium_code <= forced_medium;
                                    state  <= GAIN;
                                    step   <= STEP_START;
                                end else begin
                                    coarse_code <= 4'd0;
                                    medium_code <= 4'd7;
                                    start_measure(1'b0);
                                    step   <= STEP_FIRST;
                                end

                            // Give up when the fastest coarse code is below the target
                            STEP_FIRST:
                                if (measure_done) begin
                                    if (measured < ratio) begin
                                        state    <= CAL_FAIL;
                                        coarse_code <= 4'd0;
                                        medium_code <= 4'd0;
                                        cal_fail <= 1'b1;
                                    end else begin
                                        low  <= 4'd0;
                                        high <= 4'd15;
                                        step <= STEP_COARSE;
                                    end
                                end

                            // Keep the highest coarse code at or above the target
                            STEP_COARSE:
                                if (low == high) begin
                                    coarse_code     <= low;
                                    low        <= 4'd0;
                                    high       <= 4'd14;
                                    valid_low  <= 1'b0;
                                    valid_high <= 1'b0;
                                    step       <= STEP_MEDIUM;
                                end else begin
                                    coarse_code <= middle;
                                    medium_code <= 4'd7;
                                    start_measure(1'b0);
                                    step   <= STEP_COARSE_WAIT;
                                end
                            STEP_COARSE_WAIT:
                                if (measure_done) begin
                                    if (measured >= ratio)
                                        low <= coarse_code;
                                    else
                                        high <= coarse_code - 4'd1;
                                    step <= STEP_COARSE;
                                end

                            // Then the highest medium code at or above it
                            STEP_MEDIUM:
                                if (low == high) begin
                                    step <= STEP_NEAR;
                                end else begin
                                    medium_code <= middle;
                                    start_measure(1'b0);
                                    step   <= STEP_MEDIUM_WAIT;
                                end
                            STEP_MEDIUM_WAIT:
                                if (measure_done) begin
                                    if (measured >= ratio) begin
                                        low        <= medium_code;
                                        scaled_low <= measured;
                                        valid_low  <= 1'b1;
                                    end else begin
                                        high        <= medium_code - 4'd1;
                                        scaled_high <= measured;
                                        valid_high  <= 1'b1;
                                    end
                                    step <= STEP_MEDIUM;
                                end

                            // Take the next code up when it lands nearer the target
                            STEP_NEAR:
                                if (low == 4'd14) begin
                                    medium_code <= 4'd14;
                                    state  <= GAIN;
                                    step   <= STEP_START;
                                end else if (!valid_low) begin
                                    medium_code <= low;
                                    start_measure(1'b0);
                                    step   <= STEP_NEAR_LOW;
                                end else if (!valid_high) begin
                                    medium_code <= low + 4'd1;
                                    start_measure(1'b0);
                                    step   <= STEP_NEAR_HIGH;
                                end else begin
                                    medium_code <= ratio - scaled_high < scaled_low - ratio ? low + 4'd1 : low;
                                    state  <= GAIN;
                                    step   <= STEP_START;
                                end
                            STEP_NEAR_LOW:
                                if (measure_done) begin
                                    scaled_low <= measured;
                                    valid_low  <= 1'b1;
                                    step       <= STEP_NEAR;
                                end
                            STEP_NEAR_HIGH:
                                if (measure_done) begin
                                    scaled_high <= measured;
                                    valid_high  <= 1'b1;
                                    step        <= STEP_NEAR;
                                end
                            default:
                                enter_search();
                        endcase

                    GAIN:
                        if (restart) begin
                            enter_search();
                        end else case (step)
                            STEP_START: begin
                                preset <= TAP_MID;
                                start_measure(1'b1);
                                step   <= STEP_MID;
                            end

                            // Count at the second tap on the side of the lock voltage
                            STEP_MID:
                                if (measure_done) begin
                                    scaled_mid <= measured;
                                    other_tap  <= measured >= ratio ? TAP_LOW : TAP_HIGH;
                                    preset     <= measured >= ratio ? TAP_LOW : TAP_HIGH;
                                    start_measure(1'b1);
                                    step       <= STEP_OTHER;
                                end

                            STEP_OTHER:
                                if (measure_done) begin
                                    scaled_other <= measured;
                                    gain_scaled  <= gain_difference > 0 ? gain_difference[26:0] : '0;
                                    close_tap    <= (measured >= ratio ? measured - ratio : ratio - measured) <
                                                    (scaled_mid >= ratio ? scaled_mid - ratio : ratio - scaled_mid) ? other_tap : TAP_MID;
                                    trim_index   <= 3'd7;
                                    best_error   <= '1;
                                    if (coarse_code == 4'd15 && medium_code == 4'd14 && other_tap == TAP_LOW && measured >= ratio) begin
                                        state    <= CAL_FAIL;
                                        cal_fail <= 1'b1;
                                    end else begin
                                        step <= STEP_TRIM;
                                    end
                                end

                            // Keep the trim nearest the nominal product, higher on a tie
                            STEP_TRIM: begin
                                if (product_error < best_error) begin
                                    best_error  <= product_error;
                                    trim_chosen <= trim_index;
                                end
                                if (trim_index == 3'd0) begin
                                    preset      <= close_tap;
                                    close_timer <= 16'(CLOSE_WINDOWS * SEARCH_WINDOW);
                                    enter_hold();
                                end else begin
                                    trim_index <= trim_index - 3'd1;
                                end
                            end
                            default:
                                enter_search();
                        endcase

                    CAL_FAIL: ;

                    // The timeout covers every re-arm, so it is loaded only on entry
                    CLOSE:
                        if (restart || close_timer == '0) begin
                            enter_search();
                        end else begin
                            close_timer <= close_timer - 16'd1;
                            case (step)
                                STEP_HOLD:
                                    if (timer == '0) begin
                                        step <= STEP_CLEAR;
                                        timer <= 20'd2;
                                    end

                                // Clear the divider-domain bookkeeping while fb is stopped
                                STEP_CLEAR: begin
                                    mash_clear   <= 1'b0;
                                    book_clear   <= 1'b1;
                                    gate_request <= 1'b0;
                                    preset       <= TAP_NONE;
                                    if (timer == '0)
                                        step <= STEP_OPEN;
                                end
                                STEP_OPEN: begin
                                    book_clear <= 1'b0;
                                    step       <= STEP_RELEASE;
                                end

                                // Release the divider on this edge and the detector just after it.
                                // Lock waits for the relock time from here too, because the start
                                // from a preset tap is still a few MHz off the target.
                                STEP_RELEASE: begin
                                    rst_div      <= 1'b0;
                                    rst_pfd      <= 1'b0;
                                    hold         <= 1'b0;
                                    relock_timer <= 10'(RELOCK_CYCLES);
                                    step         <= STEP_RUN;
                                end

                                STEP_RUN:
                                    if (count_lost) begin
                                        enter_hold();
                                    end else if (good && relock_timer == '0) begin
                                        if (standby_request)
                                            enter_standby();
                                        else
                                            state <= LOCKED;
                                    end
                                default:
                                    enter_hold();
                            endcase
                        end

                    LOCKED:
                        if (restart) begin
                            enter_search();
                        end else if (count_lost || phase_lost) begin
                            if (loss_count != 8'hFF)
                                loss_count <= loss_count + 8'd1;
                            enter_search();
                        end else if (standby_request) begin
                            enter_standby();
                        end

                    STANDBY: begin
                        if (restart)
                            restart_pending <= 1'b1;
                        case (step)
                            STEP_GATE:
                                if (gate_ack || timer == '0) begin
                                    step <= STEP_OFF;
                                end

                            // The step phase is still once the gate is acknowledged.
                            // wake_load sets the divider's wake modulus until the release.
                            STEP_OFF: begin
                                step_phase_held <= step_phase;
                                en              <= 1'b0;
                                rst_div         <= 1'b1;
                                wake_load       <= 1'b1;
                                wake_armed      <= 1'b1;
                                timer           <= 20'(REFRESH_CYCLES);
                                step            <= STEP_IDLE;
                            end

                            // Wake on request, or relock briefly when the hold has drooped.
                            // The relock timer runs from here, the edge that sees the request.
                            STEP_IDLE:
                                if (!standby_request || timer == '0) begin
                                    state        <= WAKE;
                                    step         <= STEP_START;
                                    en           <= 1'b1;
                                    gate_request <= 1'b0;
                                    timer        <= '0;
                                    relock_timer <= 10'(WAKE_RELOCK_CYCLES);
                                end
                            default:
                                step <= STEP_IDLE;
                        endcase
                    end

                    WAKE: begin
                        if (restart)
                            restart_pending <= 1'b1;
                        // The timer reads k - 1 on the k-th edge after en rose
                        timer <= timer + 20'd1;
                        if (timer == 20'(WAKE_CYCLES - 5))
                            book_clear <= 1'b1;
                        if (timer == 20'(WAKE_CYCLES - 3))
                            book_clear <= 1'b0;
                        if (timer == 20'(WAKE_CYCLES - 1)) begin
                            if (restart_pending || restart) begin
                                restart_pending <= 1'b0;
                                enter_search();
                            end else begin
                                state       <= CLOSE;
                                step        <= STEP_RUN;
                                rst_div     <= 1'b0;
                                wake_load   <= 1'b0;
                                rst_pfd     <= 1'b0;
                                hold        <= 1'b0;
                                boost_timer <= 9'(BOOST_CYCLES);
                                close_timer <= 16'(CLOSE_WINDOWS * SEARCH_WINDOW);
                            end
                        end
                    end

                    default:
                        state <= RESET;
                endcase
            end
        end
    end

endmodule
