// Register block
`timescale 1ns / 1ps

module registers (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,

    output logic        enable,
    output logic        standby,
    output logic        band_override,
    output logic        trim_override,
    output logic [2:0]  trim_setting,
    output logic [2:0]  tail_setting,
    output logic [15:0] fraction,
    output logic [4:0]  integer_part,
    output logic [3:0]  forced_coarse,
    output logic [3:0]  forced_medium,
    output logic        restart,

    input  logic [3:0]  coarse_code,
    input  logic [3:0]  medium_code,
    input  logic        lock,
    input  logic        searching,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [7:0]  loss_count
);

    localparam logic [2:0] CTRL = 3'd0, FRAC = 3'd1, INT = 3'd2, BAND = 3'd3, STATUS = 3'd4;

    logic refused;

    // Every instantaneous modulus INT + y must stay inside 12 to 31. The chain
    // divides by 8 to 31, but the modulator's accumulators are timed for fb's
    // period at modulus 12 and 1.60 GHz (7.5 ns), and the product needs 12 to 20.
    // A zero fraction keeps y at 0, otherwise y swings from -3 to +4.
    function automatic logic supported(input logic [4:0] integer_value, input logic [15:0] fraction_value);
        if (fraction_value == 16'd0)
            return integer_value >= 5'd12;
        return integer_value >= 5'd15 && integer_value <= 5'd27;
    endfunction

    // Write the registers
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            standby       <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            trim_setting  <= 3'd4;
            tail_setting  <= 3'd4;
            fraction      <= 16'hA000;
            integer_part  <= 5'd15;
            forced_coarse <= '0;
            forced_medium <= '0;
            restart       <= 1'b0;
            refused       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (address)
                    CTRL: begin
                        enable        <= write_data[0];
                        standby       <= write_data[1];
                        restart       <= write_data[2];
                        band_override <= write_data[3];
                        trim_override <= write_data[4];
                        trim_setting  <= write_data[7:5];
                        tail_setting  <= write_data[10:8];
                    end
                    FRAC:
                        if (supported(integer_part, write_data)) begin
                            fraction <= write_data;
                            refused  <= 1'b0;
                            restart  <= 1'b1;
                        end else begin
                            refused <= 1'b1;
                        end
                    INT:
                        if (supported(write_data[4:0], fraction) && write_data[15:5] == '0) begin
                            integer_part <= write_data[4:0];
                            refused      <= 1'b0;
                            restart      <= 1'b1;
                        end else begin
                            refused <= 1'b1;
                        end
                    BAND: begin
                        forced_coarse <= write_data[3:0];
                        forced_medium <= write_data[7:4] > 4'd14 ? 4'd14 : write_data[7:4];
                        restart       <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read one cycle after the address
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CTRL:    read_data <= {5'd0, tail_setting, trim_setting, trim_override, band_override, 1'b0, standby, enable};
                FRAC:    read_data <= fraction;
                INT:     read_data <= {11'd0, integer_part};
                BAND:    read_data <= {8'd0, medium_code, coarse_code};
                STATUS:  read_data <= {loss_count, state, refused, cal_fail, searching, lock};
                default: read_data <= '0;
            endcase
        end
    end

endmodule
