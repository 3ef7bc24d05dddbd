# Ten reference cycles on transistors, started in lock
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]
bench::init

set ratio [loop::ratio]
set target [expr {$ratio * $loop::reference}]
set period [expr {1.0 / $loop::reference}]
set level [expr {[bench::corner VDD] / 2.0}]
set offset 100e-12
set cycles 10
bench::say "corner [bench::corner CORNER], target [format %.4f [expr {$target / 1e9}]] GHz"

# Measure the band, lock voltage and balance point at this corner
lassign [loop::band_search $target] coarse medium
set vtunes {0.45 0.6 0.75}
set curve [loop::curve $vtunes [loop::tank_frequencies curve $coarse $medium $vtunes]]
set vlock [loop::lock_voltage $curve $target]
set kvco [loop::gain $curve $vlock]
set pump [loop::pump_currents pump $vlock]
set bleed [dict get $pump bleed]
set drain [expr {$bleed > 0 ? [dict get $pump down] : [dict get $pump up]}]
set balance [expr {-$bleed / $drain * $period}]
bench::say "band $coarse/$medium, lock at [format %.3f $vlock] V, balance [format %.0f [expr {$balance * 1e12}]] ps"

# Run the start with the detector held in reset, for the first divider edge
# and the frequency that the divider's load leaves
set first_run 12e-9
loop::whole_loop start $coarse $medium $vlock 2e-9 $first_run $first_run
set output [bench::python -m model.loop_start [file join $bench::dir start.dat] --level $level --after 4e-9]
foreach name {feedback_edge refbuf_delay oscillator_hz} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        bench::fail "no $name in the start run: $output"
    }
    set start($name) $value
}
set vlock [expr {$vlock + ($target - $start(oscillator_hz)) / $kvco}]
bench::say "loaded oscillator at [format %.4f [expr {$start(oscillator_hz) / 1e9}]] GHz, vtune moved to [format %.3f $vlock] V"

# Place a reference edge so that the first feedback edge is a little late of balance,
# and release the detector 3 ns before it
set reference_edge [expr {$start(feedback_edge) - $balance - $offset}]
set source_edge [expr {$reference_edge - $start(refbuf_delay) - 100e-12}]
set release [expr {$reference_edge - 3e-9}]
if {$release < 1.5e-9} {
    set reference_edge [expr {$reference_edge + $period}]
    set source_edge [expr {$source_edge + $period}]
    set release [expr {$release + $period}]
}
set judged [expr {$reference_edge + 2 * $period}]
set stop [expr {$judged + ($cycles + 0.6) * $period}]
bench::say "first reference edge at [format %.3f [expr {$reference_edge * 1e9}]] ns, judged from [format %.3f [expr {$judged * 1e9}]] ns"
loop::whole_loop cycles $coarse $medium $vlock $source_edge $release $stop

# Judge the cycles
set output [bench::python -m model.cycles [file join $bench::dir cycles.dat] \
    --level $level --start $judged --cycles $cycles \
    --balance $balance --vdd [bench::corner VDD] --fraction $loop::fraction --integer $loop::integer]
bench::figures $output
bench::figure code_coarse $coarse
bench::figure code_medium $medium
bench::figure vlock_v $vlock
bench::figure kvco_mhz_per_v [expr {$kvco / 1e6}]
