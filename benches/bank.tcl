# Medium bank bench

source [file join [file dirname [info script]] lib bench.tcl]
bench::init

set vdd [bench::corner VDD]
set frequency 3.125e9
set codes 15

# Return control lines that set the bank's code
proc code_lines {code vdd} {
    set text ""
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        append text "alter vcode$bit dc=$level\n"
    }
    return $text
}

# Check that the bank is in the netlist
set handle [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
if {![regexp -nocase {\.subckt\s+medium_bank\s} $netlist]} {
    bench::fail "the netlist has no subcircuit medium_bank"
}

# Drive the tank nodes differentially at the coil's centre-tap level
# Each side takes half of a 1 V drive, so half the difference of the two currents over
# omega is the capacitance across the tank, a plate to ground counting at half its value.
set text [bench::preamble "Medium bank capacitance at $frequency Hz"]
append text "vsupply vdd 0 {vdd}\n"
append text "vtankp tank_p 0 dc {vdd} ac 0.5\n"
append text "vtankn tank_n 0 dc {vdd} ac -0.5\n"
for {set bit 0} {$bit < 4} {incr bit} {
    append text "vcode$bit code$bit 0 0\n"
}
append text "xbank tank_p tank_n code0 code1 code2 code3 vdd 0 medium_bank\n"
append text ".control\nset num_threads=1\nlet omega = 2*pi*$frequency\n"
for {set code 0} {$code < $codes} {incr code} {
    append text [code_lines $code $vdd]
    append text "ac lin 1 $frequency $frequency\n"
    append text "let current = (vtankn#branch - vtankp#branch) / 2\n"
    append text "let cap_$code = imag(current) / omega\n"
    append text "let q_$code = imag(current) / real(current)\n"
    append text "print cap_$code q_$code\n"
    append text "destroy all\n"
}

# Drive both sides alike at the end codes to split the load that each side puts to ground
append text "alter vtankn acmag=0.5\n"
foreach code {0 14} {
    append text [code_lines $code $vdd]
    append text "ac lin 1 $frequency $frequency\n"
    append text "let ground_p_$code = imag(-vtankp#branch) / 0.5 / omega\n"
    append text "let ground_n_$code = imag(-vtankn#branch) / 0.5 / omega\n"
    append text "print ground_p_$code ground_n_$code\n"
    append text "destroy all\n"
}
append text ".endc\n.end\n"
bench::write bank $text
set log [bench::ngspice bank]

# Collect the capacitance of each code
set lines {}
for {set code 0} {$code < $codes} {incr code} {
    lappend lines "$code [bench::measured $log cap_$code]"
    set quality($code) [bench::measured $log q_$code]
}
set path [file join $::env(SIGNOFF_DIR) bank_caps.txt]
set handle [open $path w]
puts $handle [join $lines "\n"]
close $handle

# Report steps, nonlinearity and switch quality
bench::figures [bench::python -m measure.bank $path]
bench::figure q_lowest [format %.4g $quality(0)]
bench::figure q_highest [format %.4g $quality([expr {$codes - 1}])]

# Report each side's capacitance to ground and the larger difference of the two
set imbalance 0.0
foreach code {0 14} {
    set ground_p [expr {[bench::measured $log ground_p_$code] * 1e15}]
    set ground_n [expr {[bench::measured $log ground_n_$code] * 1e15}]
    bench::figure ground_p_${code}_ff [format %.4g $ground_p]
    bench::figure ground_n_${code}_ff [format %.4g $ground_n]
    set imbalance [expr {max($imbalance, abs($ground_n - $ground_p))}]
}
bench::figure side_imbalance_ff [format %.4g $imbalance]
