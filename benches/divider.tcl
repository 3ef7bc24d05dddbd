# Quadrature divider and output buffer bench

source [file join [file dirname [info script]] lib bench.tcl]
bench::init

set vdd [bench::corner VDD]
set seed [bench::seed]

# Write one deck at one oscillator frequency
proc deck {name frequency} {
    global vdd
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / 50.0}]
    set stop [expr {30 * $period}]
    set settle [expr {14 * $period}]
    set text [bench::preamble "Quadrature divider at $frequency Hz" clock_out]
    append text "
* supply and enable
vsupply vdd 0 {vdd}
venable en 0 {vdd}

* bias and the loads on its other outputs
xbias en iref_cp ibn_vco ibias_cml ibias_buf vlo vmid vhi vdd 0 bias
xpumpdiode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tank-like clock, about the tank's 160 ohm a side at resonance
vtankp sourcep 0 sin({vdd} 0.5 $frequency 0 0 0)
vtankn sourcen 0 sin({vdd} 0.5 $frequency 0 0 180)
rtankp sourcep tank_p 160
rtankn sourcen tank_n 160
ctankp tank_p 0 30f
ctankn tank_n 0 30f

* divide, buffer and load Q with the dummy
xclock tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n ibias_cml ibias_buf en vdd 0 clock_out

* first cell of the chain on I, dividing by two
xcell div_p div_n 0 vdd modout cellout ibias_cml en vdd 0 div23_cml
xcellload cellload cellout vdd 0 sg13g2_inv_1

* next stage on each output
xloadip nip clk_i_p vdd 0 sg13g2_inv_4
xloadin nin clk_i_n vdd 0 sg13g2_inv_4
xloadqp nqp clk_q_p vdd 0 sg13g2_inv_4
xloadqn nqn clk_q_n vdd 0 sg13g2_inv_4
cwireip clk_i_p 0 50f
cwirein clk_i_n 0 50f
cwireqp clk_q_p 0 50f
cwireqn clk_q_n 0 50f

.control
set num_threads=1
option method=trap
tran $step $stop
meas tran supply avg i(vsupply) from=$settle to=$stop
set wr_vecnames
set wr_singlescale
wrdata $name.dat v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n)
rusage time
.endc
.end
"
    bench::write $name $text
    return $settle
}

# Run both frequencies and keep the worst
set worst_quad 0.0
set duty_min 100.0
set duty_max 0.0
foreach {name frequency} {divider_3g20 3.2e9 divider_3g05 3.05e9} {
    set settle [deck $name $frequency]
    set log [bench::ngspice $name]
    set supply [expr {-1000.0 * [bench::measured $log supply]}]
    bench::say "$name: supply current $supply mA, seed $seed"
    set data [file join $bench::dir $name.dat]
    foreach {in_phase quadrature} {v(clk_i_p) v(clk_q_p) v(clk_i_n) v(clk_q_n)} {
        set text [bench::python -m model.waves quadrature $data $in_phase $quadrature [expr {$vdd / 2}] $settle]
        regexp {quad_error_deg = (\S+)} $text -> error
        bench::say "$name: $in_phase to $quadrature $error deg"
        set worst_quad [expr {max($worst_quad, $error)}]
    }
    set text [bench::python -m model.waves duty $data [expr {$vdd / 2}] $settle v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n)]
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^duty_\S+ = (\S+)$} $line -> duty]} {
            bench::fail "unparsed duty line: $line"
        }
        set duty_min [expr {min($duty_min, $duty)}]
        set duty_max [expr {max($duty_max, $duty)}]
    }
    if {$frequency == 3.2e9} {
        set current $supply
    }
}

bench::figure quad_error_deg $worst_quad
bench::figure duty_min_pct $duty_min
bench::figure duty_max_pct $duty_max
bench::figure supply_ma $current
