# Logic testbench on Icarus

set root [file normalize [file join [file dirname [info script]] ..]]

proc say {message} {
    puts stderr "logic: $message"
    flush stderr
}

proc fail {message} {
    say $message
    exit 1
}

# Work in the run folder that signoff gives, or under build
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file join $::env(SIGNOFF_DIR) logic]
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set python [file join $root build venv bin python]
if {![file executable $python]} {
    fail "no Python environment at $python, run make venv"
}
if {[catch {exec $python -c "import cocotb, cocotb_tools.runner" 2>@1} output]} {
    fail "cocotb is missing from $python, run make venv: $output"
}

# Run the cases, passing the progress through
say "running the cases in $dir"
if {[catch {exec $python [file join $root tests logic run.py] $dir 2>@stderr} output]} {
    fail "the testbench did not complete: $output"
}

# Pass on the figures only when all five are there
set names {failures cases cold_start_us wake_lock_us first_edge_ns}
set found 0
foreach name $names {
    if {[regexp -line "^$name = (\[0-9.\]+)\$" $output -> value]} {
        puts "$name = $value"
        incr found
    }
}
if {$found != [llength $names]} {
    fail "the testbench printed $found of its [llength $names] figures: $output"
}
