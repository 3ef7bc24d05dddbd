# Model run and whole transistor loop
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

set mode [lindex $argv 0]
if {$mode ni {model loop}} {
    bench::fail "usage: loop.tcl model|loop"
}
bench::init

set ratio [loop::ratio]
set target [expr {$ratio * $loop::reference}]
bench::say "corner [bench::corner CORNER], target [format %.4f [expr {$target / 1e9}]] GHz"

# Measure the blocks at this corner
set point [loop::operating_point $target]
dict with point {}
set filter [loop::filter_impedance filter $vlock]

# Judge the margin over the control window of the selected band
set gains {}
foreach vtune [concat $vtunes $vlock] {
    lappend gains [loop::gain $curve $vtune]
}
bench::figures [bench::python -m model.margin $filter --gains {*}$gains --icp $icp --ratio $ratio]
bench::figure icp_ua [expr {$icp * 1e6}]
bench::figure code_coarse $coarse
bench::figure code_medium $medium

if {$mode eq "model"} {
    exit 0
}

# Whole loop from preset codes and vtune, a phase step late of balance
set step 200e-12
set duration 2e-6
set period [expr {1.0 / $loop::reference}]
set start [loop::start_run $coarse $medium $vlock]
lassign [loop::placement $start $balance $step] source_edge release reference_edge
bench::say "step of [expr {$step * 1e12}] ps at [format %.3f [expr {$reference_edge * 1e9}]] ns, run to [expr {$duration * 1e6}] us"
loop::whole_loop loop $coarse $medium $vlock $source_edge $release [expr {$reference_edge + $duration}]

# Compare the detector's time errors, less the modulator's own quantization, with the model
bench::figures [bench::python -m model.loop_run [file join $bench::dir loop.dat] $filter \
    --level [expr {[bench::corner VDD] / 2.0}] --start $reference_edge \
    --kvco $kvco --icp $icp --ratio $ratio]
