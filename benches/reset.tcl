# Reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]

proc say {message} {
    puts stderr "reset: $message"
    flush stderr
}

proc fail {message} {
    say $message
    exit 1
}

# Work in the run folder that signoff gives, or under build
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build reset]
}
file mkdir $dir

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set sources {}
foreach name {pll_control sequencer registers lock_detect divider_domain mash modulus} {
    lappend sources [file join $root rtl $name.sv]
}
lappend sources [file join $root tests logic reset_bench.sv]
foreach source $sources {
    if {![file readable $source]} {
        fail "missing source $source"
    }
}

# Build and run
set binary [file join $dir reset_bench.vvp]
say "building"
if {[catch {exec iverilog -g2012 -s reset_bench -o $binary {*}$sources 2>@1} output]} {
    fail "build failed: $output"
}
say "running"
if {[catch {exec vvp -n $binary 2>@1} output]} {
    fail "simulation failed: $output"
}
set handle [open [file join $dir reset.log] w]
puts $handle $output
close $handle
foreach line [split $output \n] {
    if {[string match "reset bench:*" $line]} {
        say [string range $line 13 end]
    }
}

# Print the figure only when the run reached its end
if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]} {
    fail "the run printed no unknown_outputs"
}
puts "unknown_outputs = $unknown"
