# Crossing corners run

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set corners {slow_cold fast_hot fast_hot_high ss_bcs ff_wcs}
set jobs 3

# Longest first, so the short benches fill in around them
set benches {tuning pump chain divider wake refbuf hold bias bank}

# Read the options: ?-jobs N? ?-corners A,B? ?BENCH ...?
# The table is written from every log under build/crossings, so a partial rerun keeps the others.
set chosen {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-jobs"} {
        incr index
        set jobs [lindex $argv $index]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "crossings: -jobs needs a positive count"
            exit 2
        }
    } elseif {$word eq "-corners"} {
        incr index
        set chosen_corners [split [lindex $argv $index] ,]
        foreach corner $chosen_corners {
            if {$corner ni $corners} {
                puts stderr "crossings: unknown corner $corner"
                exit 2
            }
        }
        set corners $chosen_corners
    } elseif {$word in $benches} {
        lappend chosen $word
    } else {
        puts stderr "crossings: unknown bench or option $word"
        exit 2
    }
}
if {[llength $chosen]} {
    set benches $chosen
}

# The drawn bank has its own configuration, with the same corners
proc config {bench} {
    if {$bench eq "bank"} {
        return benches/crossings_bank.toml
    }
    return benches/crossings.toml
}

# The divider runs without its mismatch samples
proc extra {bench} {
    if {$bench eq "divider"} {
        return {--samples 0}
    }
    return {}
}

# The chain bench counts the loaded divide-by-two at both of these oscillator frequencies
set ::env(CHAIN_LOADED_GHZ) "3.125 3.20"

set out [file join build crossings]
file mkdir $out

set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running 0
set started [clock seconds]

# Start the next run in the queue
proc start {} {
    global queue running out
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $job bench corner
    set log [file join $out $bench.$corner.log]
    set folder [file join $out $bench $corner]
    file delete -force $log
    set command [list /usr/bin/time -f "cpu_user_seconds = %U\ncpu_system_seconds = %S" \
        signoff sim [config $bench] $bench --corner $corner -j 1 --out $folder {*}[extra $bench]]
    set handle [open "|$command 2>@1" r]
    fconfigure $handle -blocking 0 -buffering line
    set file [open $log w]
    puts $file "command = [join [lrange $command 3 end]]"
    fileevent $handle readable [list collect $handle $file $bench $corner]
    incr running
    puts "crossings: start $bench at $corner"
    flush stdout
}

# Copy a run's output into its log, and close it at the end
proc collect {handle file bench corner} {
    global running
    if {[gets $handle line] >= 0} {
        puts $file $line
        return
    }
    if {![eof $handle]} {
        return
    }
    fconfigure $handle -blocking 1
    set status 0
    if {[catch {close $handle} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 255
            puts $file $message
        }
    }
    puts $file "exit = $status"
    close $file
    incr running -1
    puts "crossings: $bench at $corner done, exit $status"
    flush stdout
    set ::wake 1
}

# Keep at most the given number of runs going
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $jobs} {
        start
    }
    vwait ::wake
}

set minutes [expr {([clock seconds] - $started) / 60.0}]
puts [format "crossings: every run done in %.1f minutes" $minutes]

# Write the table
set python [file join build venv bin python]
set table [file join doc crossings.txt]
if {[catch {exec env PYTHONPATH=. $python -m measure.crossings $out $table >@stdout 2>@stderr}]} {
    puts stderr "crossings: the table could not be written"
    exit 1
}
