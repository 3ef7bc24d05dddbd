# Bench helpers

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable dir ""
    variable python ""
}

# Stop the bench with a message
proc bench::fail {message} {
    puts stderr "bench: $message"
    exit 1
}

# Say what the bench is doing
proc bench::say {message} {
    puts stderr "bench: $message"
    flush stderr

    # Copy to the progress file that make follows, because signoff prints a bench's output only when it ends
    if {[info exists ::env(MAE_PROGRESS)] && $::env(MAE_PROGRESS) ne ""} {
        set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "-"}]
        set handle [open $::env(MAE_PROGRESS) a]
        puts $handle "[clock format [clock seconds] -format %H:%M:%S] $corner [file rootname [file tail $::argv0]]: $message"
        close $handle
    }
}

# Read the environment that signoff sets
proc bench::init {} {
    variable root
    variable dir
    variable python
    foreach name {PDK_ROOT SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            bench::fail "$name is not set, run this bench through signoff sim or signoff run"
        }
    }
    foreach name {PDK_ROOT SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            bench::fail "$name names $::env($name), which cannot be read"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    bench::spiceinit
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        bench::fail "no Python environment at $python, run make venv"
    }
}

# Load the kit's compact models before any deck is read
proc bench::spiceinit {} {
    variable dir
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file readable $path]} {
            bench::fail "missing compact model $path"
        }
        puts $handle "osdi '$path'"
    }
    close $handle
}

# Return the corner's value of an environment variable
proc bench::corner {name} {
    return $::env(SIGNOFF_$name)
}

# Return the seed of this sample, or 0 for a nominal run
proc bench::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $::env(SIGNOFF_SEED)
    }
    return 0
}

# Return the path of a project file
proc bench::path {args} {
    variable root
    set name [file join $root {*}$args]
    if {![file exists $name]} {
        bench::fail "missing file $name"
    }
    return $name
}

# Return the lines that every deck starts with
proc bench::preamble {title args} {
    set text "$title\n"
    append text ".include \"$::env(SIGNOFF_HEADER)\"\n"
    append text ".include \"$::env(SIGNOFF_NETLIST)\"\n"
    foreach level $args {
        append text ".include \"[bench::path circuits $level.spice]\"\n"
    }
    append text ".param vdd=[bench::corner VDD]\n"
    return $text
}

# Write a deck into the run folder and return its path
proc bench::write {name text} {
    variable dir
    # report the run's cost in its log
    regsub {\n\.endc} $text "\nrusage tranpoints traniter trantime\n.endc" text
    set path [file join $dir $name.cir]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Run ngspice in batch mode on one deck and check its log
proc bench::ngspice {name} {
    variable dir
    set deck [file join $dir $name.cir]
    set log [file join $dir $name.log]
    if {![file readable $deck]} {
        bench::fail "deck $deck was not written"
    }
    set start [clock milliseconds]
    bench::say "ngspice $name"
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o $log $deck 2>@1} output]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![file readable $log]} {
        bench::fail "ngspice left no log for $name: $output"
    }
    if {$status != 0} {
        bench::scan_log $name
        bench::fail "ngspice failed on $name: $output"
    }
    return [bench::scan_log $name $seconds]
}

# Check the log of a finished ngspice run, report its cost and return the log
proc bench::scan_log {name {seconds ""}} {
    variable dir
    set log [file join $dir $name.log]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        # gmin and source stepping are fallbacks, and an operating point that fails after them says Error
        if {[regexp {^Warning: (Dynamic gmin|True gmin|source) stepping failed} $line]} {
            continue
        }
        # A d_cosim program that cannot be opened leaves its outputs low, and ngspice only warns
        if {[regexp -nocase {^\s*(error|fatal)|\yerror:|failed|could not find|singular matrix|timestep too small|no such vector|unknown subckt|mismatched xspice} $line]} {
            bench::fail "ngspice reports in $log: [string trim $line]"
        }
    }
    if {$seconds eq ""} {
        return $text
    }
    set steps 0
    foreach {match count} [regexp -all -inline {Transient timepoints = (\d+)} $text] {
        incr steps $count
    }
    if {$steps > 0} {
        bench::say [format "ngspice %s done in %.1f s, %d time steps, %.2f ms a step" $name $seconds $steps [expr {1000.0 * $seconds / $steps}]]
    } else {
        bench::say "ngspice $name done in $seconds s"
    }
    return $text
}

# Return the value of a line "name = value" in ngspice output
proc bench::measured {text name} {
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)"
    if {![regexp $pattern $text -> value]} {
        bench::fail "no measurement $name in the ngspice output"
    }
    if {![string is double -strict $value]} {
        bench::fail "measurement $name is not a number: $value"
    }
    return $value
}

# Run a Python measurement and return what it printed
proc bench::python {args} {
    variable python
    variable root
    set status [catch {exec env PYTHONPATH=$root $python {*}$args 2>@stderr} output]
    if {$status != 0} {
        bench::fail "measurement failed: $args: $output"
    }
    return $output
}

# Print one figure for signoff
proc bench::figure {name value} {
    if {![string is double -strict $value] || $value ne $value} {
        bench::fail "figure $name is not a number: $value"
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        bench::fail "figure $name is not finite: $value"
    }
    puts "$name = $value"
    flush stdout
}

# Print every "name = value" line that a measurement printed
proc bench::figures {text} {
    set count 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            bench::fail "unparsed measurement line: $line"
        }
        bench::figure $name $value
        incr count
    }
    if {$count == 0} {
        bench::fail "the measurement printed no figure"
    }
}
