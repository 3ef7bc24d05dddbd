# Standby to relock bench, control logic through d_cosim
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]
source [file join [file dirname [info script]] lib relock.tcl]
bench::init

set vdd [bench::corner VDD]
set ratio [loop::ratio]
set mean_ratio [expr {$ratio / 2.0}]
set target [expr {$ratio * $loop::reference}]
set period [expr {1.0 / $loop::reference}]
set first_edge 2e-9

# The logic starts in CLOSE, releases the divider about 60 ns in, raises the standby
# pin 120 reference cycles after that, and drops it 20 cycles after en falls. The start
# level is forced onto C1 through the first 16 of those cycles.
set lock_cycles 120
set standby_cycles 20
set force_cycles 16
set after_wake 5.6e-6

# The behavioural chain counts from the reference edge that the logic sees, taken as
# 100 ps after the source's, plus 0.75 ns, the middle of the relock model's release delays.
set receiver_estimate 100e-12
set release_delay 0.75e-9
set anchor [expr {$first_edge + $receiver_estimate + $release_delay}]

# Keep the largest step at 50 ps. Every edge of the run is placed by this limit (see
# the settling run), so the feedback edges move by 5 to 13 ps from cycle to cycle,
# while the relock is judged on the behavioural oscillator's phase, which is exact.
set largest_step 50e-12
set starts {standby low high}
if {[info exists ::env(STANDBY_STARTS)]} {
    set starts $::env(STANDBY_STARTS)
}
bench::say "corner [bench::corner CORNER], target [format %.4f [expr {$target / 1e9}]] GHz, starts [join $starts {, }]"

# Check the netlist and the logic
set handle [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
foreach cell {refbuf pfd pump filter bias varactor} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
        bench::fail "the netlist has no subcircuit $cell"
    }
}
set program [bench::path build rtl standby_top.vvp]

# Measure the band over the whole window, as the relock model takes it
set point [loop::operating_point $target $loop::window]
dict with point {}
set filter [loop::filter_impedance filter $vlock]

# Take the oscillator's gain in place, the logic's trim and the pump's charge slope, as the model bench does
set point [loop::in_place $point $target]
dict with point {}
set point [loop::charge_slope $point [loop::pump_balance balance $vlock $balance]]
dict with point {}

# Return the relock model's worst wake from each start, and its arguments
proc model_figures {point filter} {
    set droop [relock::droop]
    set arguments [relock::arguments $point $filter]
    set droop_c1 [relock::worse [dict get $droop c1_low] [dict get $droop c1_high]]
    set droop_vtune [relock::worse [dict get $droop vtune_low] [dict get $droop vtune_high]]
    set output [bench::python -m model.relock {*}$arguments --boost-cycles=$relock::boost_cycles \
        --droop-vtune=$droop_vtune --droop-c1=$droop_c1 --release-delays {*}$relock::release_delays]
    return [dict create arguments $arguments output $output droop_c1 [expr {$droop_c1 * 1e-3}] \
        droop_vtune [expr {$droop_vtune * 1e-3}]]
}

# Return the value of a printed figure
proc printed {text name} {
    if {![regexp "(?n)^$name = (\\S+)$" $text -> value]} {
        bench::fail "no $name in: $text"
    }
    return $value
}

set model [model_figures $point $filter]
set model_output [dict get $model output]
set handle [open [file join $bench::dir relock_arguments.txt] w]
puts $handle [dict get $model arguments]
close $handle

# Sweep the standby duration in the relock model, out to the long-standby refresh
set durations {1e-6 1e-5 1e-4 1e-3 1e-2}
bench::figures [bench::python -m measure.standby durations {*}[dict get $model arguments] \
    --boost-cycles=$relock::boost_cycles --droop-c1=[expr {[dict get $model droop_c1] * 1e3}] \
    --droop-vtune=[expr {[dict get $model droop_vtune] * 1e3}] --durations {*}$durations]
bench::say "relock model: [join [lmap name {relock_standby_us relock_low_us relock_high_us} {format "%s %s" $name [printed $model_output $name]}] {, }]"

# Fit the behavioural oscillator to the relock model's curve
set curve [bench::python -m measure.standby curve --vtunes {*}$window_vtunes --frequencies {*}$window_frequencies \
    --target $target]
set frequency [string range [lindex [split $curve "\n"] 0] [string length "expression = "] end]
set curve_lock [printed $curve lock_v]
set curve_low [printed $curve low_v]
set curve_high [printed $curve high_v]
dict set levels standby [expr {$curve_lock + [dict get $model droop_c1]}]
dict set levels low $curve_low
dict set levels high $curve_high

# Measure the analog top's supply current in standby, the reference running
proc standby_current {name coarse medium vlock} {
    global first_edge
    set text [bench::preamble "* Analog top in standby" tank clock_out divider_chain analog_top]
    append text "vdd vdd 0 {vdd}\n"
    append text [loop::levels [concat {en 0 en_bias 1 rst_pfd 1 rst_div 1 p0 0 p1 0 hold 1 boost 0} \
        [loop::bits t $loop::trim 3] [loop::bits tail $loop::tail 3] [loop::bits c $coarse 4] \
        [loop::bits md $medium 4] [loop::bits m [expr {$loop::integer + 1}] 5]]]
    append text "
* reference through 50 ohm with 200 ps edges
vref ref_source 0 pulse(0 {vdd} $first_edge 200p 200p 4.8n 10n)
rref ref_source ref_in 50
xtop ref_in ref_clk fb clk_i_p clk_i_n clk_q_p clk_q_n m0 m1 m2 m3 m4
+ en en_bias rst_pfd rst_div p0 p1 hold boost t0 t1 t2 tail0 tail1 tail2
+ c0 c1 c2 c3 md0 md1 md2 md3 vdd 0 analog_top

* next stages of the outputs
xload_ip load_ip clk_i_p vdd 0 sg13g2_inv_4
xload_in load_in clk_i_n vdd 0 sg13g2_inv_4
xload_qp load_qp clk_q_p vdd 0 sg13g2_inv_4
xload_qn load_qn clk_q_n vdd 0 sg13g2_inv_4
cwire_ip clk_i_p 0 50f
cwire_in clk_i_n 0 50f
cwire_qp clk_q_p 0 50f
cwire_qn clk_q_n 0 50f

.ic v(xtop.cp)=$vlock v(xtop.filter_in)=$vlock v(xtop.vtune)=$vlock v(xtop.xfilter.r3top)=$vlock v(xtop.vbuf)=$vlock
.nodeset v(xtop.up)=0 v(xtop.upb)={vdd} v(xtop.dn)=0 v(xtop.dnb)={vdd}
+ v(xtop.xpfd.qup)=0 v(xtop.xpfd.qdn)=0 v(xtop.xpfd.qupb)={vdd} v(xtop.xpfd.qdnb)={vdd}
.options method=trap
.control
tran 20p 102n 0 100p
meas tran standby_charge integ i(vdd) from=62n to=102n
.endc
.end
"
    bench::write $name $text
    set charge [bench::measured [bench::ngspice $name] standby_charge]
    return [expr {-$charge / 40e-9}]
}

# Return the standby run's deck from one start
proc standby_deck {name start} {
    global vdd ratio target period first_edge anchor largest_step program frequency curve_lock
    global lock_cycles standby_cycles force_cycles after_wake
    set level [dict get $::levels $start]
    set stop [expr {$first_edge + (8 + $lock_cycles + 8 + $standby_cycles + 4) * $period + $after_wake}]
    set text [bench::preamble "* Standby to relock from $start, behavioural oscillator and chain"]
    append text "vdd vdd 0 {vdd}\n"
    append text "
* reference through 50 ohm with 200 ps edges
vref ref_source 0 pulse(0 {vdd} $first_edge 200p 200p 4.8n 10n)
rref ref_source ref_in 50
xrefbuf ref_in ref_clk vdd 0 refbuf

* bias with one tail unit on each NMOS line and the oscillator core's diode
xbias en_bias iref_cp ibn_vco ibn_cml ibn_buf vlo vmid vhi vdd 0 bias
xcml vdd ibn_cml 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbuf vdd ibn_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u

* detector, pump, filter and varactor
xpfd ref_clk fb rst_pfd up upb dn dnb vdd 0 pfd
xpump up upb dn dnb cp vbuf vlo vmid vhi iref_cp en rst_pfd p0 p1 hold boost t0 t1 t2 vdd 0 pump
xfilter cp vtune vbuf hold boost vdd 0 filter
xvaractor vdd vdd vtune 0 varactor

* control logic, sensed and driven through kit buffers
xref_sense ref_kit ref_clk vdd 0 sg13g2_buf_1
xfb_sense fb_kit fb vdd 0 sg13g2_buf_1
xup_sense up_kit up vdd 0 sg13g2_buf_1
xdn_sense dn_kit dn vdd 0 sg13g2_buf_1
asense \[ref_kit fb_kit mid up_kit dn_kit\] \[ref_d fb_d mid_d up_d dn_d\] sense_bridge
.model sense_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model logic_rtl d_cosim simulation=\"ivlng\" delay=180p
+ sim_args=\[\"$program\" \"+lock_cycles=$lock_cycles\" \"+standby_cycles=$standby_cycles\" \"+force_cycles=$force_cycles\"\]
"
    set controls {en en_bias rst_pfd rst_div hold boost p1 p0 t2 t1 t0}
    set plain {lock standby gate force}
    set bits {}
    for {set bit 19} {$bit >= 0} {incr bit -1} {
        lappend bits e$bit
    }
    set outputs [concat $controls $plain $bits]
    append text "alogic \[ref_d fb_d mid_d up_d dn_d\] \[[join [lmap net $outputs {string cat ${net}_d}]]\] logic_rtl\n"
    append text "adrive \[[join [lmap net $outputs {string cat ${net}_d}]]\] \[[join [lmap net $outputs {
        expr {[lsearch -exact $controls $net] >= 0 ? "${net}_bridge" : $net}}]]\] drive_bridge\n"
    append text ".model drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5p t_fall=5p\n"
    # Hold the nets that start high at vdd through the operating point, because the bridges
    # give 0 there and a pump and bias solved asleep need microseconds to wake.
    append text "vstart_high start_high 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)\n"
    foreach net $controls {
        if {$net in {en en_bias rst_pfd rst_div t2}} {
            append text "b${net}_start ${net}_start 0 v = max(v(${net}_bridge), v(start_high))\n"
            append text "x${net}_drive $net ${net}_start vdd 0 sg13g2_buf_1\n"
        } else {
            append text "x${net}_drive $net ${net}_bridge vdd 0 sg13g2_buf_1\n"
        }
    }
    set sum [join [lmap bit [lrange $bits 1 end] {format "v(%s) * %d" $bit [expr {1 << [string range $bit 1 end]}]}] " + "]
    set on "min(max(v(en) / {vdd}, 0), 1)"
    set reset "min(max(v(rst_div) / {vdd}, 0), 1)"
    set count "[format %.9e $::loop::reference] * (time - [format %.6e $anchor]) + v(divphase) - 2 * v(edge_error) / $ratio"
    append text "
* behavioural oscillator on the relock model's curve, stopped while en is low:
* excess phase in cycles against the target on a 1 F node
bphase 0 phase i = ($frequency) * $on - [format %.9e $target]
cphase phase 0 1

* behavioural chain: excess cycles since the release over the ratio, cleared while rst_div is high
bdivider 0 divphase i = (($frequency) * $on / $ratio - [format %.9e $::loop::reference]) * (1 - $reset) - $reset * 1e9 * v(divphase)
cdivider divphase 0 1
* time error of the next feedback edge from the logic, in divider-input periods
bedge edge_error 0 v = (($sum) - v(e19) * 524288) / {vdd} / 65536
* feedback while the gate is open, and mid half a period after it, where the logic moves the next edge
bfeedback fb_ideal 0 v = v(gate) * (0.5 + 0.5 * tanh(200 * (cos(2 * pi * ($count - 0.05)) - cos(0.1 * pi))))
bmid mid 0 v = {vdd} * (0.5 + 0.5 * tanh(200 * (cos(2 * pi * ($count - 0.5)) - cos(0.2 * pi))))
xfeedback fb fb_ideal vdd 0 sg13g2_buf_1
cwire_fb fb 0 20f

* start level on C1 and the pump node through the first cycles of standby, C1's lower plate at ground
bforce_top 0 cp i = v(force) / {vdd} * 2e-3 * ([format %.6f $level] - v(cp))
bforce_low 0 xfilter.c1low i = v(force) / {vdd} * 2e-3 * (0 - v(xfilter.c1low))

* start the filter at the lock voltage and the detector cleared, or the operating point fails
.ic v(cp)=$curve_lock v(vtune)=$curve_lock v(vbuf)=$curve_lock v(xfilter.r3top)=$curve_lock v(phase)=0 v(divphase)=0
.nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd} v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.qupb)={vdd} v(xpfd.qdnb)={vdd}
.options method=trap
.control
save time v(phase) v(divphase) v(en) v(standby) v(rst_div) v(fb) v(vtune) v(cp) v(lock) v(boost) v(ref_clk) i(vdd) v(force)
tran 10p [format %.6e $stop] 0 $largest_step
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata $name.dat v(phase) v(divphase) v(en) v(standby) v(rst_div) v(fb) v(vtune) v(cp) v(lock) v(boost) v(ref_clk) i(vdd)
.endc
.end
"
    bench::write $name $text
}

# Run ngspice on one deck, whose log also holds what the logic prints
proc run_deck {name {retry 1}} {
    set dir $bench::dir
    set start [clock milliseconds]
    bench::say "ngspice $name"
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o $name.log $name.cir > $name.out 2>@1} output]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![file readable [file join $dir $name.log]]} {
        bench::fail "ngspice left no log for $name: $output"
    }

    # Run once more at a 40 ps limit after a step failure, because the bias block's
    # bipolar stopped the slow corner's run with timestep too small at 202 ns at 50 ps.
    set handle [open [file join $dir $name.log] r]
    set log [read $handle]
    close $handle
    if {$retry && [regexp {Timestep too small} $log]} {
        bench::say "$name stopped with timestep too small, running it again at a 40 ps step limit"
        set handle [open [file join $dir $name.cir] r]
        set deck [read $handle]
        close $handle
        regsub {(?n)^(tran 10p \S+ 0) \S+$} $deck {\1 40e-12} deck
        set handle [open [file join $dir $name.cir] w]
        puts -nonewline $handle $deck
        close $handle
        return [run_deck $name 0]
    }
    set text [bench::scan_log $name $seconds]
    if {$status != 0} {
        bench::fail "ngspice failed on $name: $output"
    }
    return $text
}

# Return the held modulator state and the wake phase that the logic printed
proc held_state {printed} {
    if {![regexp {held residues (\d+) (\d+) (\d+) carries (\d+) (\d+) (\d+) output (-?\d+)} $printed -> r1 r2 r3 c2 c3 c3l y]} {
        bench::fail "the logic printed no held state"
    }
    set releases [regexp -all -inline {divider released at \S+ ns with modulus (\d+), wake phase (\d+)} $printed]
    if {[llength $releases] != 6} {
        bench::fail "the logic printed [expr {[llength $releases] / 3}] releases, not 2"
    }
    return [list [list $r1 $r2 $r3 $c2 $c3 $c3l $y] [lindex $releases 5] [lindex $releases 4]]
}

set current [standby_current standby_top $coarse $medium $vlock]
bench::figure standby_top_current_ua [format %.4g [expr {$current * 1e6}]]

foreach start $starts {
    set name standby_$start
    standby_deck $name $start
    set log [run_deck $name]
    lassign [held_state $log] held wake_phase wake_modulus
    set output [bench::python -m measure.standby run [file join $bench::dir $name.dat] --reference $loop::reference \
        --first-edge $first_edge --ratio $ratio --mean-ratio $mean_ratio --anchor $anchor --vdd $vdd \
        --errors [file join $bench::dir $name.errors.txt]]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            bench::figure ${start}_$key $value
        } elseif {[string trim $line] ne ""} {
            bench::fail "unparsed measurement line: $line"
        }
    }

    # the relock model's time for this very wake, from C1's start and the run's own vtune
    set level [dict get $levels $start]
    set begin [list $level $level [printed $output vtune_at_wake_v]]
    set same [bench::python -m measure.standby model {*}[dict get $model arguments] \
        --boost-cycles=$relock::boost_cycles --held {*}$held --wake-phase $wake_phase --delay $release_delay \
        --start {*}$begin]
    set transistor [printed $output relock_us]
    set modelled [printed $same model_same_case_us]
    set worst [printed $model_output relock_${start}_us]
    bench::figure ${start}_model_same_case_us $modelled
    bench::figure ${start}_model_worst_us $worst
    set against [expr {100.0 * ($transistor - $modelled) / $modelled}]
    bench::figure ${start}_against_model_pct [format %.4g $against]
    dict set relocks $start $transistor
    dict set agreements $start [expr {abs($against)}]
    dict set phases $start [expr {abs([printed $output phase_moved_ps])}]
    bench::figure ${start}_held_output [lindex $held 6]
    bench::figure ${start}_wake_phase $wake_phase
    bench::figure ${start}_wake_modulus $wake_modulus
    if {![regexp {Transient analysis time = (\S+)} $log -> cpu]} {
        bench::fail "no transient analysis time in $name.log"
    }
    bench::figure ${start}_cpu_minutes [format %.4g [expr {$cpu / 60.0}]]
}

# Judge the worst of the starts
foreach {figure values} [list relock_us $relocks model_agreement_pct $agreements phase_moved_worst_ps $phases] {
    set worst_value [lindex [lsort -real [dict values $values]] end]
    bench::figure $figure [format %.4g $worst_value]
}

bench::figure vlock_v $curve_lock
bench::figure kvco_mhz_per_v [expr {$kvco / 1e6}]
bench::figure icp_ua [expr {$icp * 1e6}]
bench::figure code_coarse $coarse
bench::figure code_medium $medium
