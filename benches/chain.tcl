# Divider chain bench

source [file join [file dirname [info script]] lib bench.tcl]
bench::init

set vdd [bench::corner VDD]
set clock 3.2e9
set input [expr {$clock / 2}]

# Return the netlist lines that set one modulus bit from the select line
proc bit {name high low} {
    if {$high == $low} {
        return "v$name $name 0 [expr {$high ? {{vdd}} : 0}]"
    }
    return "x$name $name [expr {$high ? {select} : {select_b}}] vdd 0 sg13g2_buf_1"
}

# Write one deck whose modulus alternates between two ratios on each edge of fb
proc deck {name high low} {
    global clock vdd
    set period [expr {1.0 / $clock}]
    set step [expr {2.0 * $period / 50.0}]
    set stop [expr {(12 + 2.5 * ($high + $low)) * 2.0 * $period}]
    set text [bench::preamble "Divider chain at ratios $high and $low" divider_chain]
    append text "
* supplies and enable
vdivide vdd_divide 0 {vdd}
vchain vdd 0 {vdd}
venable en 0 {vdd}
vreset rst 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)

* bias and the loads on its other outputs
xbias en iref_cp ibn_vco ibias ibn_buf vlo vmid vhi vdd 0 bias
xpumpdiode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tank-like clock, about the tank's 160 ohm a side at resonance
vtankp sourcep 0 sin({vdd} 0.5 $clock 0 0 0)
vtankn sourcen 0 sin({vdd} 0.5 $clock 0 0 180)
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

* stand-in modulator, toggles the select line after each edge of fb
xtoggle select select_b fb select_b reset_b vdd 0 sg13g2_dfrbp_1
xreset reset_b rst vdd 0 sg13g2_inv_1
[bit m0 [expr {$high & 1}] [expr {$low & 1}]]
[bit m1 [expr {($high >> 1) & 1}] [expr {($low >> 1) & 1}]]
[bit m2 [expr {($high >> 2) & 1}] [expr {($low >> 2) & 1}]]
[bit m3 [expr {($high >> 3) & 1}] [expr {($low >> 3) & 1}]]
[bit m4 [expr {($high >> 4) & 1}] [expr {($low >> 4) & 1}]]

.control
set num_threads=1
option method=trap
tran $step $stop
meas tran divide avg i(vdivide) from=[expr {$stop / 2}] to=$stop
meas tran chain avg i(vchain) from=[expr {$stop / 2}] to=$stop
set wr_vecnames
set wr_singlescale
wrdata $name.dat v(div_p) v(div_n) v(fb) v(select) v(xchain.clock2) v(xchain.mod2)
rusage time
.endc
.end
"
    bench::write $name $text
}

# Run each pair of ratios and count the periods of fb
set errors 0
set loop_ps 0.0
set delay_ps 0.0
foreach {high low} {20 12 16 8 31 17} {
    set name chain_${high}_$low
    deck $name $high $low
    set log [bench::ngspice $name]
    set divide [expr {-1000.0 * [bench::measured $log divide]}]
    set chain [expr {-1000.0 * [bench::measured $log chain]}]
    bench::say "$name: divide-by-two $divide mA, chain and bias $chain mA"
    set data [file join $bench::dir $name.dat]
    set text [bench::python -m model.divider ratio $data v(div_p) v(div_n) v(fb) v(select) [expr {$vdd / 2}] $high $low 8e-9]
    bench::say "$name: [string map {"\n" ", "} $text]"
    regexp {ratio_errors = (\d+)} $text -> count
    regexp {periods = (\d+)} $text -> periods
    if {$periods < 4} {
        bench::fail "$name: only $periods periods of fb"
    }
    incr errors $count
    set half [expr {$vdd / 2}]
    set loop 0.0
    foreach {from to} {{v(div_p) v(div_n)} v(xchain.clock2) {v(xchain.clock2) -} v(xchain.mod2)} {
        set text [bench::python -m model.divider delay $data {*}$from $to $half rise 8e-9]
        regexp {= (\S+)} $text -> value
        set loop [expr {$loop + $value}]
    }
    bench::say "$name: modulus loop $loop ps"
    set loop_ps [expr {max($loop_ps, $loop)}]
    set text [bench::python -m model.divider delay $data v(div_p) v(div_n) v(fb) [expr {$vdd / 2}] rise 8e-9]
    regexp {= (\S+)} $text -> value
    set delay_ps [expr {max($delay_ps, $value)}]
}

bench::figure ratio_errors $errors
bench::figure input_ghz [expr {$input / 1e9}]
bench::figure modulus_loop_ps $loop_ps
bench::figure fb_delay_ps $delay_ps
bench::figure divide_ma $divide
bench::figure chain_ma $chain
