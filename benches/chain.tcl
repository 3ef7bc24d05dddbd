# Divider chain bench

source [file join [file dirname [info script]] lib bench.tcl]
bench::init

set vdd [bench::corner VDD]
set half [expr {$vdd / 2}]

# Divider input frequencies beyond half of every corner's oscillator range (2.62 to 3.63 GHz) by about 5%
set input_high 1.90e9
set input_low 1.25e9

# Release rst once the divide-by-two runs
set release 2.0e-9

# Shunt every node by 1 Tohm in every deck. Their operating points fall back on source
# stepping at the crossings, which met a singular matrix in the bias block at slow_cold
# and in the first cell at ff_wcs without the shunt.
set shunt ".options rshunt=1e12"

# Return the netlist lines that set one modulus bit from the select line
proc bit {name high low} {
    if {$high == $low} {
        return "v$name $name 0 [expr {$high ? {{vdd}} : 0}]"
    }
    return "x$name $name [expr {$high ? {select} : {select_b}}] vdd 0 sg13g2_buf_1"
}

# Write one deck whose modulus alternates between two ratios on each edge of fb
# The low ratio is set while rst is high, so the periods of fb from the release
# are low, low, high and low.
proc deck {name input high low} {
    global release
    set period [expr {1.0 / $input}]
    set step [expr {$period / 50.0}]
    set stop [expr {$release + 1e-9 + (3 * $low + $high + 1) * $period}]
    set text [bench::preamble "Divider chain at ratios $high and $low" divider_chain]
    append text "
* supplies and enable
vdivide vdd_divide 0 {vdd}
vchain vdd 0 {vdd}
venable en 0 {vdd}
vreset reset_source 0 pwl(0 {vdd} [expr {$release - 100e-12}] {vdd} $release 0)
xreset rst reset_source vdd 0 sg13g2_buf_1

* bias and the loads on its other outputs
xbias en iref_cp ibn_vco ibias ibn_buf vlo vmid vhi vdd 0 bias
xpumpdiode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tank-like clock, about the tank's 160 ohm a side at resonance
vtankp sourcep 0 sin({vdd} 0.5 [expr {2 * $input}] 0 0 0)
vtankn sourcen 0 sin({vdd} 0.5 [expr {2 * $input}] 0 0 180)
rtankp sourcep tank_p 160
rtankn sourcen tank_n 160
ctankp tank_p 0 30f
ctankn tank_n 0 30f

* quadrature divider with Q on its dummy
xdivide tank_p tank_n div_p div_n q_p q_n ibias en vdd_divide 0 div2
xdummy q_p q_n ibias en vdd_divide 0 div23_cml_load
cwireip div_p 0 20f
cwirein div_n 0 20f
cwireqp q_p 0 20f
cwireqn q_n 0 20f

* chain
xchain div_p div_n fb m0 m1 m2 m3 m4 ibias en rst vdd 0 divider_chain
xdetector detector fb vdd 0 sg13g2_inv_4

* stand-in modulator, toggles the select line after each rising edge of fb
xtoggle select select_b fb select_b reset_b vdd 0 sg13g2_dfrbp_1
xresetb reset_b rst vdd 0 sg13g2_inv_1
[bit m0 [expr {$high & 1}] [expr {$low & 1}]]
[bit m1 [expr {($high >> 1) & 1}] [expr {($low >> 1) & 1}]]
[bit m2 [expr {($high >> 2) & 1}] [expr {($low >> 2) & 1}]]
[bit m3 [expr {($high >> 3) & 1}] [expr {($low >> 3) & 1}]]
[bit m4 [expr {($high >> 4) & 1}] [expr {($low >> 4) & 1}]]

$::shunt
.control
set num_threads=1
option method=trap
tran $step $stop
meas tran divide avg i(vdivide) from=[expr {$stop / 2}] to=$stop
meas tran chain avg i(vchain) from=[expr {$stop / 2}] to=$stop
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata $name.dat v(div_p) v(div_n) v(fb) v(select) v(rst) v(xchain.clock2) v(xchain.mod2) v(xchain.mod3)
.endc
.end
"
    bench::write $name $text
}

# Write one deck that moves the data of 20 register bits at the given margins before their clock
# The first ten bits rise and the last ten fall, each through a kit buffer as from the modulator.
proc setup_deck {name margins} {
    set clock 1.2e-9
    set text [bench::preamble "Modulus register setup" divider_chain]
    append text "
* supply and reset, which loads each bit with its data's first level
vsupply vdd 0 {vdd}
vreset reset_source 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xreset rst reset_source vdd 0 sg13g2_buf_4
vclock clock_source 0 pwl(0 0 $clock 0 [expr {$clock + 50e-12}] {vdd})
"
    set saves {}
    for {set copy 0} {$copy < 4} {incr copy} {
        append text "
* register copy $copy
xclock$copy mod$copy clock_source vdd 0 sg13g2_buf_1
xregister$copy mod$copy d${copy}_0 d${copy}_1 d${copy}_2 d${copy}_3 d${copy}_4
+ p${copy}_0 p${copy}_1 p${copy}_2 p${copy}_3 p${copy}_4 p${copy}_4_b rst vdd 0 divider_chain_register
"
        lappend saves v(mod$copy)
        for {set bit 0} {$bit < 5} {incr bit} {
            set index [expr {5 * $copy + $bit}]
            set edge [expr {$clock - [lindex $margins $index]}]
            if {$index < 10} {
                set levels [list 0 {{vdd}}]
            } else {
                set levels [list {{vdd}} 0]
            }
            append text "vdata${copy}_$bit source${copy}_$bit 0 pwl(0 [lindex $levels 0] $edge [lindex $levels 0] [expr {$edge + 50e-12}] [lindex $levels 1])
"
            append text "xdata${copy}_$bit d${copy}_$bit source${copy}_$bit vdd 0 sg13g2_buf_1
"
            lappend saves v(d${copy}_$bit) v(p${copy}_$bit)
        }
    }
    append text "
$::shunt
.control
set num_threads=1
option method=trap
tran 2p 2.4n 0 2p
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata $name.dat $saves
.endc
.end
"
    bench::write $name $text
}

# Run one setup deck and return the setup time of each edge
proc setup_run {name margins} {
    global half
    setup_deck $name $margins
    bench::ngspice $name
    set groups {}
    for {set index 0} {$index < 20} {incr index} {
        set copy [expr {$index / 5}]
        set bit [expr {$index % 5}]
        lappend groups v(mod$copy) v(d${copy}_$bit) v(p${copy}_$bit) [expr {$index < 10 ? "rise" : "fall"}]
    }
    set text [bench::python -m model.divider setup [file join $bench::dir $name.dat] $half {*}$groups]
    bench::say "$name: [string map {"\n" ", "} $text]"
    set result {}
    foreach edge {rise fall} {
        if {![regexp "setup_${edge}_ps = (\\S+)" $text -> value]} {
            bench::fail "$name: no setup time in: $text"
        }
        dict set result $edge [expr {$value * 1e-12}]
    }
    return $result
}

# Write one deck of the chain on a divide-by-two loaded as clock_out loads it, with the
# moduli of the modulator's RTL at INT 15 and FRAC 0xA000 (13 to 18), so that the chain
# steps between three and four cells as it does in lock
proc loaded_deck {name oscillator} {
    global loaded_release loaded_swing
    set period [expr {1.0 / $oscillator}]
    set step [expr {$period / 50.0}]
    # Stop after eight mean periods of fb from the release, past the 15 to 16 step of the sequence
    set stop [expr {$loaded_release + 2e-9 + 8 * 2 * 15.625 * $period}]
    set program [bench::path build rtl cosim_top.vvp]
    set text [bench::preamble "Divider chain on the loaded divide-by-two at $oscillator Hz" clock_out divider_chain modulator_cosim]
    append text "
* supply and enable
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vreset reset_source 0 pwl(0 {vdd} [expr {$loaded_release - 100e-12}] {vdd} $loaded_release 0)
xreset rst reset_source vdd 0 sg13g2_buf_1
vrst_n rst_n 0 pwl(0 0 [expr {$loaded_release - 100e-12}] 0 $loaded_release {vdd})

* bias and the loads on its other outputs
xbias en iref_cp ibn_vco ibias ibn_buf vlo vmid vhi vdd 0 bias
xpumpdiode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tank-like clock at the tank's loaded swing, through about the tank's 160 ohm a side
vtankp sourcep 0 sin({vdd} $loaded_swing $oscillator 0 0 0)
vtankn sourcen 0 sin({vdd} $loaded_swing $oscillator 0 0 180)
rtankp sourcep tank_p 160
rtankn sourcen tank_n 160
ctankp tank_p 0 30f
ctankn tank_n 0 30f

* quadrature outputs with their next stages, as the analog top wires them
xclock tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n ibias ibn_buf en vdd 0 clock_out
xload_ip load_ip clk_i_p vdd 0 sg13g2_inv_4
xload_in load_in clk_i_n vdd 0 sg13g2_inv_4
xload_qp load_qp clk_q_p vdd 0 sg13g2_inv_4
xload_qn load_qn clk_q_n vdd 0 sg13g2_inv_4
cwire_ip clk_i_p 0 50f
cwire_in clk_i_n 0 50f
cwire_qp clk_q_p 0 50f
cwire_qn clk_q_n 0 50f

* chain and modulator
xchain div_p div_n fb m0 m1 m2 m3 m4 ibias en rst vdd 0 divider_chain
cwire_fb fb 0 20f
.model modulator_rtl d_cosim simulation=\"ivlng\" delay=180p
+ sim_args=\[\"$program\" \"+fraction=40960\" \"+integer=15\"\]
xmodulator fb rst_n m0 m1 m2 m3 m4 vdd 0 modulator_cosim

$::shunt
.control
set num_threads=1
option method=trap
* d_cosim lowers trtol for the whole circuit, as in the loop decks
set xtrtol=7
save v(tank_p) v(tank_n) v(div_p) v(div_n) v(fb) v(m0) v(m1) v(m2) v(m3) v(m4)
+ v(xchain.xcell1.clock_p) v(xchain.xcell1.clock_n)
tran $step $stop 0 $step
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata $name.dat v(tank_p) v(tank_n) v(div_p) v(div_n) v(fb) v(m0) v(m1) v(m2) v(m3) v(m4)
+ v(xchain.xcell1.clock_p) v(xchain.xcell1.clock_n)
.endc
.end
"
    bench::write $name $text
}

# Run each pair of ratios, count the periods of fb and time the modulus loop
set errors 0
set first_errors 0
set loop_ps 0.0
set delay_ps 0.0
set take_ps {}
foreach {input high low} {1.90e9 20 12 1.90e9 31 8 1.25e9 16 8} {
    set name chain_[format %.0f [expr {$input / 1e7}]]_${high}_$low
    deck $name $input $high $low
    set log [bench::ngspice $name]
    set divide [expr {-1000.0 * [bench::measured $log divide]}]
    set chain [expr {-1000.0 * [bench::measured $log chain]}]
    bench::say "$name: divide-by-two $divide mA, chain and bias $chain mA"
    set data [file join $bench::dir $name.dat]

    # periods against the ratio chosen one edge of fb earlier
    set text [bench::python -m model.divider ratio $data v(div_p) v(div_n) v(fb) v(select) $half $high $low $release]
    bench::say "$name: [string map {"\n" ", "} $text]"
    if {![regexp {ratio_errors = (\d+)} $text -> count] || ![regexp {periods = (\d+)} $text -> periods]} {
        bench::fail "$name: no ratio count in: $text"
    }
    if {$periods < 3} {
        bench::fail "$name: only $periods periods of fb"
    }
    incr errors $count

    # first period after the release, which must be the low ratio set while rst was high
    set text [bench::python -m model.divider first $data v(div_p) v(div_n) v(fb) v(rst) $half $low]
    bench::say "$name: [string map {"\n" ", "} $text]"
    if {![regexp {first_period_errors = (\d+)} $text -> count]} {
        bench::fail "$name: no first period in: $text"
    }
    incr first_errors $count

    # modulus loop and delays, at the high input frequency
    if {$input != $input_high} {
        continue
    }
    set loop 0.0
    foreach {from to edges} {{v(div_p) v(div_n)} v(xchain.clock2) rise {v(xchain.clock2) -} v(xchain.mod2) {rise fall}} {
        set slowest 0.0
        foreach edge $edges {
            set text [bench::python -m model.divider delay $data {*}$from $to $half $edge $release]
            if {![regexp {= (\S+)} $text -> value]} {
                bench::fail "$name: no delay in: $text"
            }
            set slowest [expr {max($slowest, $value)}]
        }
        set loop [expr {$loop + $slowest}]
    }
    bench::say "$name: modulus loop $loop ps"
    set loop_ps [expr {max($loop_ps, $loop)}]
    set text [bench::python -m model.divider delay $data v(div_p) v(div_n) v(fb) $half rise $release]
    if {![regexp {= (\S+)} $text -> value]} {
        bench::fail "$name: no delay in: $text"
    }
    set delay_ps [expr {max($delay_ps, $value)}]

    # register clock after fb, shortest at ratio 8
    set text [bench::python -m model.divider take $data v(fb) v(xchain.mod3) $half $release]
    if {![regexp {take_after_fb_ps = (\S+)} $text -> value]} {
        bench::fail "$name: no register clock in: $text"
    }
    bench::say "$name: register clock $value ps after fb"
    lappend take_ps $value
}

# Count the chain on the loaded divide-by-two against the modulator's moduli
# CHAIN_LOADED_GHZ can name other oscillator frequencies, as the crossings run does.
set loaded_release 4e-9
# 0.36 V a side at the source gives about 0.69 V of differential peak on the tank nodes,
# the loaded tank's amplitude at the centre band at slow (tuning amplitude_mv)
set loaded_swing 0.36
set loaded_list 3.20
if {[info exists ::env(CHAIN_LOADED_GHZ)] && [string trim $::env(CHAIN_LOADED_GHZ)] ne ""} {
    set loaded_list [string trim $::env(CHAIN_LOADED_GHZ)]
}
set loaded_errors 0
set loaded_periods {}
set clock_mv {}
set divider_mv {}
foreach ghz $loaded_list {
    if {![string is double -strict $ghz] || $ghz < 2.5 || $ghz > 3.8} {
        bench::fail "CHAIN_LOADED_GHZ holds $ghz, not an oscillator frequency from 2.5 to 3.8 GHz"
    }
    set name loaded_[format %.0f [expr {$ghz * 1000}]]
    loaded_deck $name [expr {$ghz * 1e9}]
    bench::ngspice $name
    set data [file join $bench::dir $name.dat]
    set text [bench::python -m model.divider moduli $data v(tank_p) v(tank_n) v(fb) $half 2 \
        [expr {$loaded_release + 100e-12}] v(m0) v(m1) v(m2) v(m3) v(m4)]
    bench::say "$name: [string map {"\n" ", "} $text]"
    foreach key {periods modulus_errors moduli_min moduli_max} {
        if {![regexp "$key = (\\d+)" $text -> value]} {
            bench::fail "$name: no $key in: $text"
        }
        set found($key) $value
    }
    # A modulator that never stepped would leave a chain that counts one ratio unjudged
    if {$found(modulus_errors) == 0 && $found(moduli_min) == $found(moduli_max)} {
        bench::fail "$name: the modulator presented only $found(moduli_min)"
    }
    incr loaded_errors $found(modulus_errors)
    lappend loaded_periods $found(periods)

    # differential amplitudes of the divide-by-two and of the first cell's clock, over the second half
    set text [bench::python -m model.divider amplitudes $data 0.5 v(div_p) v(div_n) v(xchain.xcell1.clock_p) v(xchain.xcell1.clock_n)]
    if {![regexp {amplitude_1_mv = (\S+)} $text -> divider] || ![regexp {amplitude_2_mv = (\S+)} $text -> clock]} {
        bench::fail "$name: no amplitudes in: $text"
    }
    bench::say "$name: divide-by-two $divider mV, first cell clock $clock mV, differential amplitudes"
    lappend divider_mv $divider
    lappend clock_mv $clock
}

# Find the register's setup time from margins 30 ps apart, with the widest as the reference
set margins {}
foreach edge {rise fall} {
    foreach margin {450 240 210 180 150 120 90 60 30 0} {
        lappend margins [expr {$margin * 1e-12}]
    }
}
set times [setup_run chain_setup $margins]
set setup [expr {max([dict get $times rise], [dict get $times fall])}]
set take [tcl::mathfunc::min {*}$take_ps]
bench::say [format "register setup %.0f ps, clock %.0f ps after fb at ratio 8" [expr {$setup * 1e12}] $take]

bench::figure ratio_errors $errors
bench::figure first_period_errors $first_errors
bench::figure input_high_ghz [expr {$input_high / 1e9}]
bench::figure input_low_ghz [expr {$input_low / 1e9}]
bench::figure modulus_loop_ps $loop_ps
bench::figure loop_available_ps [expr {1e12 / $input_high}]
bench::figure fb_delay_ps $delay_ps
bench::figure register_setup_ps [expr {$setup * 1e12}]
bench::figure modulus_window_ns [expr {($take - $setup * 1e12) / 1000.0}]
bench::figure loaded_errors $loaded_errors
bench::figure loaded_periods_min [tcl::mathfunc::min {*}$loaded_periods]
bench::figure loaded_divider_mv [tcl::mathfunc::min {*}$divider_mv]
bench::figure loaded_clock_mv [tcl::mathfunc::min {*}$clock_mv]
bench::figure divide_ma $divide
bench::figure chain_ma $chain
