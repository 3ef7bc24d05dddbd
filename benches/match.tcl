# Pump matching bench
source [file join [file dirname [info script]] lib bench.tcl]
bench::init

set dir $::env(SIGNOFF_DIR)
set low 0.3
set high 0.9
set trim 4
bench::say "pump up and down currents over $low to $high V at trim $trim, seed [bench::seed]"

# Check the netlist
set handle [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
foreach cell {pump bias} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
        bench::fail "the netlist has no subcircuit $cell"
    }
}

set text [bench::preamble "* pump matching"]
# Ramp the supply and every high input from zero, so that the operating point is trivial
set ramp 1e-6
append text "vdd vdd 0 pwl(0 0 $ramp {vdd})\n"
append text "vbias_en bias_en 0 pwl(0 0 $ramp {vdd})\n"
append text "xbias bias_en iref_cp ibn_vco ibn_cml ibn_buf vlo vmid vhi vdd 0 bias\n"
append text "* one tail unit on each NMOS bias line and the oscillator core's diode\n"
append text "xcml vdd ibn_cml 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
append text "xbuf vdd ibn_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
append text "xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u\n"
foreach {net level} [list en 1 rst 0 preset0 0 preset1 0 hold 0 boost 0 \
        trim0 [expr {$trim & 1}] trim1 [expr {($trim >> 1) & 1}] trim2 [expr {($trim >> 2) & 1}]] {
    append text "v$net $net 0 [expr {$level ? "pwl(0 0 $ramp {vdd})" : 0}]\n"
}
# Hold out with a source and leave the filter off, because its charging current through
# R1 would pass through the source and read as pump current
append text "xpump up upb dn dnb out vbuf vlo vmid vhi iref_cp en rst preset0 preset1 hold boost trim0 trim1 trim2 vdd 0 pump\n"

# Step out down the window and the pump through up, down and off at each level in
# one transient after the supply ramp. Operating points and DC sweeps of the pump
# with the bias cell need gmin stepping at every point, which meets a singular
# matrix in some mismatch samples. out steps downwards, because the buffer's NMOS
# input switch passes a rising level near 0.9 V only slowly. The first state at each
# level is longer, because the matching loop must follow out.
set start_up 4e-6
set first 1.0e-6
set next 0.5e-6
set points {}
for {set step 6} {$step >= 0} {incr step -1} {
    lappend points [format %.2f [expr {$low + 0.1 * $step}]]
}
set segments {}
set time $start_up
foreach point $points {
    foreach state {up dn off} {
        set length [expr {$state eq "up" ? $first : $next}]
        lappend segments [list $point $state $time [expr {$time + $length}]]
        set time [expr {$time + $length}]
    }
}
foreach {name level} [list out $high up 0 upb [bench::corner VDD] dn 0 dnb [bench::corner VDD]] {
    set wave($name) [list 0 0 $ramp $level]
}
foreach segment $segments {
    lassign $segment point state begin end
    set levels [list out $point up [expr {$state eq "up"}] upb [expr {$state ne "up"}] \
        dn [expr {$state eq "dn"}] dnb [expr {$state ne "dn"}]]
    foreach {name level} $levels {
        if {$name ne "out"} {
            set level [expr {$level ? [bench::corner VDD] : 0}]
        }
        lappend wave($name) [format %.6e $begin] [lindex $wave($name) end] [format %.6e [expr {$begin + 1e-9}]] $level
    }
}
foreach name {out up upb dn dnb} {
    append text "v$name $name 0 pwl($wave($name))\n"
}
append text ".options method=trap\n.control\nset num_threads=1\n"
append text "tran 2n [format %.6e $time] 0 10n\n"
set index 0
foreach segment $segments {
    lassign $segment point state begin end
    append text "meas tran pushed_$index find i(vout) at=[format %.6e [expr {$end - 10e-9}]]\n"
    incr index
}
append text ".endc\n.end\n"
bench::write match $text
set log [bench::ngspice match]

# Write one file a state for the measurement, in rising order of out
set index 0
foreach segment $segments {
    lassign $segment point state
    set pushed($state,$point) [bench::measured $log pushed_$index]
    incr index
}
set files {}
foreach state {up dn off} {
    set file [file join $dir match_$state.txt]
    lappend files $file
    set output [open $file w]
    puts $output "v-sweep i(vout)"
    foreach point [lsort -real $points] {
        puts $output "$point $pushed($state,$point)"
    }
    close $output
}

# Report
bench::figures [bench::python -m model.pump match {*}$files $low $high]
