# Oscillator core wake bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]
bench::init

set dir $::env(SIGNOFF_DIR)
set vdd [bench::corner VDD]
set coarse 6
set medium 8
set vtune 0.6

# Both runs take the same fixed 20 ps step, 16 points a cycle, so the trapezoidal rule's
# frequency offset cancels between them. trtol 20 keeps ngspice from shortening the step at
# typical. At 25 ps the bias block's bipolar devices stopped the fast corner with a time step too
# small.
set step 20e-12

# The wake run starts from the operating point with en low, which is where every standby
# settles (tail source floated up, filter at the diode), because 1 us of standby at the
# oscillator's time step would cost 50,000 steps. en rises 1 ns in, and the divider is
# released 16 reference cycles later.
set standby 1e-9
set release 160e-9
set span 10e-9
set stop [expr {$standby + $release + $span / 2 + 1e-9}]

# The run that never slept starts with en high and its tail conducting, from an operating point
# with the tank at rest, and is read over the same window as the wake. A start kicked by 0.4 V
# across the tank left the off bank units' plates up to 0.2 V above their standby level, and
# they held the frequency 400 to 700 ppm off for microseconds, so the kick is 10 mV. The bypass
# delay starts discharged, so the gate filter is held at the diode while the oscillation builds
# up, as it is after a wake.
set kick 0.005

# Check the netlist
set handle [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
foreach cell {bias vco_core varactor coarse_bank medium_bank div2} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
        bench::fail "the netlist has no subcircuit $cell"
    }
}
bench::path models coil_pi.spice

# Return the tank deck, asleep until en rises or awake from the start
proc core_deck {name asleep stop file} {
    global coarse medium vtune step standby kick
    set text [bench::preamble "* Oscillator core wake at coarse $coarse medium $medium" tank]
    append text "vdd vdd 0 {vdd}\n"
    append text [loop::shared_levels [concat {en_bias 1} [loop::bits c $coarse 4] [loop::bits m $medium 4] [loop::bits t $loop::tail 3]]]
    append text "
* bias, on through standby, with the pump's reference diode as the load of iref_cp
xbias en_bias iref_cp ibn_vco ibn_cml ibn_buf vlo vmid vhi vdd 0 bias
xpumpdiode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tank, vtune from a filter-like source impedance
vtune tune_source 0 $vtune
rtune tune_source vtune 33k
ctune vtune 0 0.3p
xtank tp tn vtune ibn_vco en t0 t1 t2 c0 c1 c2 c3 m0 m1 m2 m3 vdd 0 tank

* quadrature divider as the tank's load
xload tp tn i_p i_n q_p q_n ibn_cml en vdd 0 div2
cwire_ip i_p 0 20f
cwire_in i_n 0 20f
cwire_qp q_p 0 20f
cwire_qn q_n 0 20f
"
    if {$asleep} {
        set on [format %.4e $standby]
        set on_end [format %.4e [expr {$standby + 100e-12}]]
        append text "* standby from the operating point until en rises\n"
        append text "ven_source en_source 0 pwl(0 0 $on 0 $on_end {vdd})\n"
    } else {
        append text "* awake from the start, kicked from an operating point at rest\n"
        append text "ven_source en_source 0 {vdd}\n"
        append text ".ic v(tp)={vdd+$kick} v(tn)={vdd-$kick} v(xtank.xcore.enlate)=0\n"
    }
    append text "xendrive en en_source vdd 0 sg13g2_buf_1\n"
    append text "cwire_en en 0 20f\n"
    append text ".options method=trap trtol=20\n"
    append text ".control\nset wr_vecnames\nset wr_singlescale\nset numdgt=12\n"
    # Read the tail current in the footer, so that no probe enters the core
    append text "save v(tp) v(tn) v(en) @n.xtank.xcore.xfoot.nsg13_lv_nmos\[ids\]\n"
    append text "tran $step [format %.4e $stop] 0 $step\n"
    append text "let vd = v(tp) - v(tn)\n"
    append text "let itail = @n.xtank.xcore.xfoot.nsg13_lv_nmos\[ids\]\n"
    append text "wrdata $file vd v(en) itail\n"
    append text ".endc\n.end\n"
    bench::write $name $text
}

# Run the wake and a run that never slept
bench::say "core wake from the standby operating point, coarse $coarse, medium $medium, tail $loop::tail"
set wake_file [file join $dir corewake.txt]
core_deck corewake 1 $stop $wake_file
bench::ngspice corewake
bench::say "reference run, awake from the start"
set awake_file [file join $dir coreawake.txt]
core_deck coreawake 0 $stop $awake_file
bench::ngspice coreawake

# Report
bench::figures [bench::python -m measure.corewake $wake_file $awake_file --level [expr {$vdd / 2.0}] --release $release --span $span]
