# PLL control logic constraints

# Name registers by their flattened instance names, and stop on a pattern that
# matches nothing
proc registers {args} {
    set cells {}
    foreach pattern $args {
        set found [get_cells -quiet $pattern]
        if {[llength $found] == 0} {
            error "no register matches $pattern"
        }
        lappend cells {*}$found
    }
    return $cells
}

# Clocks
set ref_period 10.0

# The registers take only moduli of 12 to 31 (INT 12 to 31 with FRAC 0, 15 to
# 27 otherwise), and the chain runs from the quadrature clock at up to 1.60 GHz
# while the modulator steps, so fb is never shorter than 12 x 0.625 ns.
set fb_period 7.5

# Time after the rising edge of fb in which the divider chain takes a change of
# modulus, the chain bench's figure at the slow corner in its clean-clone run
# (modulus_window_ns, schematic)
set modulus_window 2.91

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register bus and lock, from and to the PHY's register block on ref_clk
set bus_inputs [get_ports {bus_address[*] bus_write_data[*] bus_write}]
set_input_delay -clock ref_clk -max 4.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.5 $bus_inputs
set bus_outputs [get_ports {bus_read_data[*] lock}]
set_output_delay -clock ref_clk -max 4.0 $bus_outputs
set_output_delay -clock ref_clk -min 0.0 $bus_outputs

# Controls into the analog blocks placed beside the logic. The wire is short and
# the blocks take a level, not an edge, so 2 ns of the reference cycle is
# left for the wire and the blocks' input stages.
set analog_outputs [get_ports {en en_bias rst_pfd rst_div preset[*] hold boost trim[*] tail[*] coarse_code[*] medium_code[*] out_en}]
set_output_delay -clock ref_clk -max 2.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# The chain takes a new modulus only within the window after the fb edge at its
# output, so clock to output and the wire must fit in the window.
set modulus_outputs [get_ports {modulus[*]}]
set_output_delay -clock fb -max [expr {$fb_period - $modulus_window}] $modulus_outputs
set_output_delay -clock fb -min 0.0 $modulus_outputs

# Asynchronous inputs. The reset, the standby pin and the detector's up and dn
# have no timing to ref_clk, and each goes to a synchroniser or an asynchronous
# clear. Each keeps a bound of 2 ns across the block instead of a false path.
set async_inputs [get_ports {rst_n standby up dn}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 2.0
set_false_path -hold -from $async_inputs

# fb to ref_clk, first synchroniser stages of the gate and count handshakes.
# Each crossing keeps a bound of one fb period in place of a false path, so a
# long wire cannot delay an acknowledge past the next toggle.
set_max_delay -ignore_clock_latency -from [get_clocks fb] \
    -to [registers {control.gate_meta[0]*} {control.count_meta[0]*}] $fb_period
set_false_path -hold -from [get_clocks fb] -to [registers {control.gate_meta[0]*} {control.count_meta[0]*}]

# fb to ref_clk, the Gray step count. Its bits may skew by less than one fb
# period, so the synchroniser never sees two steps at once.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [registers {lock_detector.gray_meta*}] $fb_period
set_false_path -hold -from [get_clocks fb] -to [registers {lock_detector.gray_meta*}]

# fb to ref_clk, counts that are held still while they are read. edge_count
# stops when count_active falls and is read two ref_clk edges after that, and
# step_phase stops when the gate is acknowledged, so one reference period bounds them.
set held_counts [registers {control.count_value*} {control.step_phase_held*}]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $held_counts $ref_period
set_false_path -hold -from [get_clocks fb] -to $held_counts

# ref_clk to fb, first synchroniser stages of the gate and count requests
set request_stages [registers {feedback.gate_meta*} {feedback.count_meta*}]
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to $request_stages $fb_period
set_false_path -hold -from [get_clocks ref_clk] -to $request_stages

# ref_clk to fb, settings and clears that the divider domain takes at the first
# fb edge after a release. mash_clear, book_clear, wake_load and wake_armed
# change only while the divider is held in reset, wake_phase is loaded on the
# release edge itself, and fraction and integer_part change only on a write,
# which restarts the search and clears the modulator. The chain's first period
# after a release is at least 8 input periods, so each must settle within one
# shortest fb period.
set quiet_settings [registers {control.mash_clear*} {control.book_clear*} {control.wake_load*} {control.wake_armed*} \
    {control.wake_phase*} {register_block.fraction*} {register_block.integer_part*}]
set_max_delay -ignore_clock_latency -from $quiet_settings -to [get_clocks fb] $fb_period
set_false_path -hold -from $quiet_settings -to [get_clocks fb]
