# Loop filter bench: the drawn filter's phase margin at the loop's nominal gain
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]
bench::init

# The loop's nominal gain, so that the filter alone moves the figure: the gain
# trim aims at 40 MHz/V, with the trim-4 charge slope of 132 uA at typical.
# The model bench judges the margin with each corner's own measured gains.
set kvco 40e6
set icp 132e-6
set vtune 0.6
bench::say "corner [bench::corner CORNER], filter at $vtune V, [expr {$kvco / 1e6}] MHz/V and [expr {$icp * 1e6}] uA"

set filter [loop::filter_impedance filter $vtune]
# half a reference period for the detector's sampling, and no path delays
set output [bench::python -m model.margin $filter --gains $kvco --icp $icp \
    --ratio [loop::ratio] --sampled]
bench::figures $output
