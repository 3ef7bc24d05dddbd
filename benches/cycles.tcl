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
set point [loop::operating_point $target]
dict with point {}

# Find the divider's edges in a start with the detector held in reset
set start [loop::start_run $coarse $medium $vlock]
bench::say "whole-loop oscillator at [format %.4f [expr {[dict get $start oscillator_hz] / 1e9}]] GHz with the detector in reset"

# Start a little late of balance and judge ten cycles from the next reference edge
lassign [loop::placement $start $balance $offset] source_edge release reference_edge
set judged [expr {$reference_edge + $period}]
set stop [expr {$judged + ($cycles + 0.6) * $period}]
bench::say "reference edge at [format %.3f [expr {$reference_edge * 1e9}]] ns, judged from [format %.3f [expr {$judged * 1e9}]] ns"
loop::whole_loop cycles $coarse $medium $vlock $source_edge $release $stop

# Judge the cycles
set output [bench::python -m model.cycles [file join $bench::dir cycles.dat] \
    --level $level --start $judged --cycles $cycles \
    --balance $balance --vdd [bench::corner VDD] --fraction [expr {$loop::fraction}] --integer $loop::integer]
bench::figures $output
bench::figure code_coarse $coarse
bench::figure code_medium $medium
bench::figure vlock_v $vlock
bench::figure kvco_mhz_per_v [expr {$kvco / 1e6}]
