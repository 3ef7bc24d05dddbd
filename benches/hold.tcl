# Standby hold bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]
source [file join [file dirname [info script]] lib relock.tcl]
bench::init

bench::say "corner [bench::corner CORNER], standby from both ends of the control window"

# Hold from 0.3 and 0.9 V, each extrapolated to 10 ms
set droop [relock::droop]
foreach label {low high} {
    bench::figure hold_vtune_mv_10ms_$label [format %.4g [dict get $droop vtune_$label]]
    bench::figure hold_c1_mv_10ms_$label [format %.4g [dict get $droop c1_$label]]
}
bench::figure hold_droop_mv_10ms [format %.4g [dict get $droop worst]]
