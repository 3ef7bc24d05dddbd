# Detector, pump and filter bench
source [file join [file dirname [info script]] lib bench.tcl]
bench::init

set dir $::env(SIGNOFF_DIR)
set vdd [bench::corner VDD]
set reference 100e6
set period [expr {1.0 / $reference}]
set low 0.3
set high 0.9
set middle 0.6
set trim 4
set tank_coarse 8
set tank_medium 7
set tail 4
set gain_step 0.15

# Check the netlist
set handle [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
foreach cell {pfd pump filter varactor} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
        bench::fail "the netlist has no subcircuit $cell"
    }
}
set with_bias [regexp -nocase {\.subckt\s+bias\s} $netlist]
set with_refbuf [regexp -nocase {\.subckt\s+refbuf\s} $netlist]
set with_tank [expr {[file exists [file join $bench::root circuits tank.spice]] && [regexp -nocase {\.subckt\s+vco_core\s} $netlist]}]

# Return the bias cell, or bench sources where it is missing
proc bias_part {with_bias {core_diode 1}} {
    if {$with_bias} {
        set text "vbias vdd_bias 0 {vdd}\nvbias_en bias_en 0 {vdd}\n"
        append text "xbias bias_en iref_cp ibn_vco ibn_cml ibn_buf vlo vmid vhi vdd_bias 0 bias\n"
        append text "* one tail unit on each NMOS bias line\n"
        append text "xcml vdd_bias ibn_cml 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
        append text "xbuf vdd_bias ibn_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
        if {$core_diode} {
            append text "* oscillator core diode on ibn_vco\n"
            append text "xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u\n"
        }
        return $text
    }
    set text "iref_cp iref_cp 0 20u\nvlo vlo 0 0.45\nvmid vmid 0 0.6\nvhi vhi 0 0.75\n"
    if {!$core_diode} {
        append text "ibn_vco 0 ibn_vco 100u\n"
    }
    return $text
}

# Return control sources for the pump's logic inputs
proc logic_part {levels} {
    set text ""
    foreach {name level} $levels {
        append text "v$name $name 0 [expr {$level ? "{vdd}" : 0}]\n"
    }
    return $text
}

# Return the control lines that set a bus of sources to a code
proc set_code {bus width code vdd} {
    set text ""
    for {set bit 0} {$bit < $width} {incr bit} {
        append text "alter v$bus$bit dc=[expr {(($code >> $bit) & 1) ? $vdd : 0}]\n"
    }
    return $text
}

# Return the pump instance with its own supply for the off current
proc pump_part {out} {
    return "vpump vdd_pump 0 {vdd}\nxpump up upb dn dnb $out vbuf vlo vmid vhi iref_cp en preset0 preset1 hold boost trim0 trim1 trim2 vdd_pump 0 pump\n"
}

if {$with_bias} {
    bench::say "bias from the bias cell"
} else {
    bench::say "no bias cell in the netlist, iref and taps from bench sources"
}

# Sweep out in each steering state and read the static currents
bench::say "static pump currents over out"
set sweep_file [file join $dir pump_sweep.txt]
set text [bench::preamble "* pump static currents"]
append text "vdd vdd 0 {vdd}\n"
append text [bias_part $with_bias]
append text [logic_part [list en 1 preset0 0 preset1 0 hold 0 boost 0 trim0 0 trim1 0 trim2 1 up 0 upb 1 dn 0 dnb 1]]
append text "vout out 0 $middle\n"
append text [pump_part out]
append text ".nodeset v(vbuf)=$middle v(xpump.rx)=$middle v(xpump.vbp)=0.65 v(xpump.bo)=0.6 v(xpump.pg)=0.6 v(xpump.nb)=0.42 v(xpump.nset)=0.4\n"
append text "
* filter alone, driven at its input for R1
vfin fin 0 dc $middle ac 1
vfbuf fbuf 0 $middle
vfhold fhold 0 {vdd}
vfboost fboost 0 0
xfilter fin fvtune fbuf fhold fboost vdd 0 filter
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vout 0.2 1.0 0.05
alter vup dc=$vdd
alter vupb dc=0
dc vout 0.2 1.0 0.05
alter vup dc=0
alter vupb dc=$vdd
alter vdn dc=$vdd
alter vdnb dc=0
dc vout 0.2 1.0 0.05
let i_off_state = dc1.vout#branch
let i_up_state = dc2.vout#branch
let i_dn_state = dc3.vout#branch
wrdata $sweep_file i_up_state i_dn_state i_off_state
"
# Read the supply of a pump that is off, with hold low
append text "alter vdn dc=0\nalter vdnb dc=$vdd\nalter vout dc=$middle\nalter ven dc=0\nop\n"
append text "let pump_off_ua = -vpump#branch * 1e6\nprint pump_off_ua\n"
# Read R1 from the real part of the input admittance at 10 MHz, where C1 is a short
append text "alter vfboost dc=0\nac lin 1 10meg 10meg\nlet r1_kohm = 1e-3 / real(-vfin#branch)\nprint r1_kohm\n"
append text "alter vfboost dc=$vdd\nac lin 1 10meg 10meg\nlet r1_boost_kohm = 1e-3 / real(-vfin#branch)\nprint r1_boost_kohm\n"
append text "rusage\n.endc\n.end\n"
bench::write pump_dc $text
set dc_log [bench::ngspice pump_dc]
set static [bench::python -m model.pump sweep $sweep_file $low $high $middle]
set up [bench::measured $static up_ua]
set dn [bench::measured $static dn_ua]
set bleed [bench::measured $static bleed_ua]

# Step the trim code and boost in one transient, each setting 1 us steered off and 1 us down
bench::say "pump current at trim 0, 4 and 7 and in boost"
set settings {t0 0 0 t4 4 0 t7 7 0 boost 4 1}
set text [bench::preamble "* pump current over trim and boost"]
append text "vdd vdd 0 {vdd}\n"
append text [bias_part $with_bias]
append text [logic_part [list en 1 preset0 0 preset1 0 hold 0 up 0 upb 1]]
append text "vout out 0 $middle\n"
set slot 0
foreach {label code boost} $settings {
    set begin [expr {$slot * 2e-6}]
    foreach {name level} [list trim0 [expr {$code & 1}] trim1 [expr {($code >> 1) & 1}] trim2 [expr {($code >> 2) & 1}] boost $boost] {
        lappend points($name) [format %.4e [expr {$begin + 1e-9}]] [expr {$level ? $vdd : 0}] [format %.4e [expr {$begin + 2e-6}]] [expr {$level ? $vdd : 0}]
    }
    lappend points(dn) [format %.4e [expr {$begin + 1e-6}]] 0 [format %.4e [expr {$begin + 1e-6 + 1e-9}]] $vdd [format %.4e [expr {$begin + 2e-6}]] $vdd [format %.4e [expr {$begin + 2e-6 + 1e-9}]] 0
    lappend points(dnb) [format %.4e [expr {$begin + 1e-6}]] $vdd [format %.4e [expr {$begin + 1e-6 + 1e-9}]] 0 [format %.4e [expr {$begin + 2e-6}]] 0 [format %.4e [expr {$begin + 2e-6 + 1e-9}]] $vdd
    incr slot
}
foreach name {trim0 trim1 trim2 boost} {
    append text "v$name $name 0 pwl(0 [lindex $points($name) 1] [join $points($name)])\n"
}
append text "vdn dn 0 pwl(0 0 [join $points(dn)])\nvdnb dnb 0 pwl(0 $vdd [join $points(dnb)])\n"
append text [pump_part out]
append text ".options method=trap\n.control\nset num_threads=1\ntran 2n [expr {$slot * 2}]u 0 10n\n"
set slot 0
foreach {label code boost} $settings {
    set begin [expr {$slot * 2e-6}]
    append text "meas tran off_$label find i(vout) at=[format %.4e [expr {$begin + 0.95e-6}]]\n"
    append text "meas tran dn_$label find i(vout) at=[format %.4e [expr {$begin + 1.95e-6}]]\n"
    incr slot
}
append text "rusage\n.endc\n.end\n"
bench::write pump_trim $text
set log [bench::ngspice pump_trim]
foreach {label code boost} $settings {
    set current($label) [format %.5g [expr {([bench::measured $log off_$label] - [bench::measured $log dn_$label]) * 1e6}]]
}
set off [bench::measured $dc_log pump_off_ua]
set r1 [bench::measured $dc_log r1_kohm]
set r1_boost [bench::measured $dc_log r1_boost_kohm]

# Preset each tap through the buffer and the filter, with the pump on and steered off
bench::say "preset to each tap"
set preset_file [file join $dir pump_preset.txt]
set text [bench::preamble "* pump preset"]
append text "vdd vdd 0 {vdd}\n"
append text [bias_part $with_bias]
append text [logic_part [list en 1 hold 0 boost 0 trim0 0 trim1 0 trim2 1 up 0 upb 1 dn 0 dnb 1]]
append text "* preset 1, 3, 2 and then 0, 8 us each\n"
append text "vpreset0 preset0 0 pwl(0 {vdd} 16u {vdd} 16.001u 0)\n"
append text "vpreset1 preset1 0 pwl(0 0 8u 0 8.001u {vdd} 24u {vdd} 24.001u 0)\n"
append text [pump_part cp]
append text "xfilter cp vtune vbuf hold boost vdd 0 filter\n"
append text "xvaractor vdd vdd vtune 0 varactor\n"
append text ".ic v(cp)=$middle v(vtune)=$middle v(xfilter.r1low)=$middle v(xfilter.r1mid)=$middle v(xfilter.r3top)=$middle v(vbuf)=$middle\n"
append text ".options method=trap\n"
append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
append text "tran 5n 28u 0 20n\n"
append text "wrdata $preset_file v(cp) v(vtune) v(xfilter.r1low) v(vbuf) v(vlo) v(vmid) v(vhi)\n"
append text "rusage\n.endc\n.end\n"
bench::write pump_preset $text
bench::ngspice pump_preset
set presets [bench::python -m model.pump preset $preset_file 8e-6 0.005]

# Hold at 125 C from a settled control line, with the varactor on vtune
bench::say "hold at 125 C"
set hold_file [file join $dir pump_hold.txt]
set text [bench::preamble "* pump hold at 125 C"]
append text ".temp 125\n"
append text "vdd vdd 0 {vdd}\n"
append text [bias_part $with_bias]
append text [logic_part [list en 0 preset0 0 preset1 0 hold 1 boost 0 trim0 0 trim1 0 trim2 1 up 0 upb 1 dn 0 dnb 1]]
append text [pump_part cp]
append text "xfilter cp vtune vbuf hold boost vdd 0 filter\n"
append text "xvaractor vdd vdd vtune 0 varactor\n"
append text ".ic v(cp)=$middle v(vtune)=$middle v(xfilter.r1low)=$middle v(xfilter.r1mid)=$middle v(xfilter.r3top)=$middle v(vbuf)=$middle\n"
append text ".options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18\n"
append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
append text "tran 10n 12u 0 10n\n"
append text "wrdata $hold_file v(vtune) v(cp) v(xfilter.r1low)\n"
append text "rusage\n.endc\n.end\n"
bench::write pump_hold $text
bench::ngspice pump_hold
set hold [bench::python -m model.pump slope $hold_file vtune 2e-6]
set hold_slope [bench::measured $hold slope_v_per_s]
set hold_c1 [bench::measured [bench::python -m model.pump slope $hold_file xfilter.r1low 2e-6] slope_v_per_s]

# Measure the oscillator gain at vmid on the tank
if {!$with_tank} {
    bench::fail "no tank: circuits/tank.spice or the vco_core cell is missing, so the oscillator gain cannot be measured"
}
bench::say "oscillator gain at coarse $tank_coarse, medium $tank_medium, vmid +/- $gain_step V"
set text [bench::preamble "* oscillator gain" tank]
append text "vdd vdd 0 {vdd}\n"
append text [bias_part $with_bias 0]
append text [logic_part [list tank_en 1 tail0 [expr {$tail & 1}] tail1 [expr {($tail >> 1) & 1}] tail2 [expr {($tail >> 2) & 1}]]]
foreach {bus code} [list coarse $tank_coarse medium $tank_medium] {
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "v$bus$bit $bus$bit 0 [expr {(($code >> $bit) & 1) ? "{vdd}" : 0}]\n"
    }
}
append text "vvtune vtune 0 [expr {$middle - $gain_step}]\n"
append text "vtank vdd_tank 0 {vdd}\n"
append text "xtank tank_p tank_n vtune ibn_vco tank_en tail0 tail1 tail2 coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 vdd_tank 0 tank\n"
append text ".ic v(tank_p)={vdd+0.25} v(tank_n)={vdd-0.25}\n"
append text ".options method=trap\n"
append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
set gain_files {}
foreach vtune [list [expr {$middle - $gain_step}] [expr {$middle + $gain_step}]] {
    set file [file join $dir pump_gain_$vtune.txt]
    lappend gain_files $file
    append text "alter vvtune dc=$vtune\n"
    # Step for 50 points a cycle at 3.6 GHz
    append text "tran 5.56p 8n 0 5.56p\n"
    append text "wrdata $file v(tank_p) v(tank_n)\n"
    append text "destroy all\n"
}
append text "rusage\n.endc\n.end\n"
bench::write pump_gain $text
bench::ngspice pump_gain
set gain_result [bench::python -m model.pump gain {*}$gain_files [expr {2 * $gain_step}] 3e-9]
set kvco [expr {[bench::measured $gain_result vco_gain_mhz_per_v] * 1e6}]

# Return the lock deck with the feedback edge a given time after the reference source edge
proc lock_deck {name offset with_bias with_refbuf cycles file} {
    set text [bench::preamble "* detector, pump and filter in lock"]
    append text "vdd vdd 0 {vdd}\n"
    append text [bias_part $with_bias]
    append text [logic_part [list en 1 preset0 0 preset1 0 hold 0 boost 0 trim0 0 trim1 0 trim2 1 rst 0]]
    append text "* reference through 50 ohm with 200 ps edges\n"
    append text "vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)\n"
    append text "rref ref_source ref_in 50\n"
    if {$with_refbuf} {
        append text "xrefbuf ref_in ref_clk vdd 0 refbuf\n"
    } else {
        append text "* no refbuf cell yet: a kit buffer stands in for the receiver\n"
        append text "xrefbuf ref_clk ref_in vdd 0 sg13g2_buf_2\n"
    }
    append text "* wire load\ncwire_ref ref_clk 0 20f\n"
    append text "* feedback from a kit buffer\n"
    append text "vfb fb_source 0 pulse(0 {vdd} [format %.4e [expr {2e-9 + $offset}]] 100p 100p 4.9n 10n)\n"
    append text "xfbbuf fb fb_source vdd 0 sg13g2_buf_2\n"
    append text "* wire load\ncwire_fb fb 0 20f\n"
    append text "xpfd ref_clk fb rst up upb dn dnb vdd 0 pfd\n"
    append text [pump_part cp]
    append text "xfilter cp vtune vbuf hold boost vdd 0 filter\n"
    append text "xvaractor vdd vdd vtune 0 varactor\n"
    append text ".ic v(cp)=0.6 v(vtune)=0.6 v(xfilter.r1low)=0.6 v(xfilter.r1mid)=0.6 v(xfilter.r3top)=0.6 v(vbuf)=0.6\n"
    append text ".options method=trap\n"
    append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append text "tran 25p [expr {$cycles * 10}]n 0 25p\n"
    append text "wrdata $file v(vtune) v(up) v(dn) v(ref_clk) v(fb) v(cp) v(xfilter.r1low)\n"
    append text "rusage\n.endc\n.end\n"
    bench::write $name $text
}

# Place the feedback edge from the static currents, then correct it from the drift of C1
set capacitance 41.6e-12
set offset [expr {($bleed * $period - ($up - $dn) * 0.6e-9) / $up}]
set cycles 32
set measured 20
for {set run 1} {$run <= 2} {incr run} {
    bench::say "lock run $run, feedback [format %.0f [expr {$offset * 1e12}]] ps after the reference source"
    set lock_file [file join $dir pump_lock_$run.txt]
    lock_deck pump_lock_$run $offset $with_bias $with_refbuf $cycles $lock_file
    bench::ngspice pump_lock_$run
    set drift [bench::measured [bench::python -m model.pump slope $lock_file xfilter.r1low [expr {($cycles - $measured) * $period}]] slope_v_per_s]
    set charge [expr {$drift * $capacitance * $period}]
    bench::say "C1 drifts [format %.3g [expr {$drift * 1e-3}]] mV/us, [format %.3g [expr {$charge * 1e15}]] fC a cycle"
    set offset [expr {$offset - $charge / ($up * 1e-6)}]
}
set lock [bench::python -m model.pump lock $lock_file $reference $kvco $measured]

# Report
bench::figures $lock
bench::figures $presets
bench::figures $static
bench::figure bleed_pct [format %.4g [expr {100.0 * $bleed / (($up + $dn) / 2.0)}]]
foreach label {t0 t4 t7 boost} {
    bench::figure pump_ua_$label $current($label)
}
bench::figure boost_ratio [format %.4g [expr {$current(boost) / $current(t4)}]]
bench::figure pump_off_ua $off
bench::figure r1_kohm $r1
bench::figure r1_boost_kohm $r1_boost
bench::figure boost_short_pct [format %.4g [expr {100.0 * (1.0 - $r1_boost / $r1)}]]
bench::figure vco_gain_mhz_per_v [format %.5g [expr {$kvco / 1e6}]]
bench::figure lock_drift_mv_per_us [format %.4g [expr {$drift * 1e-3}]]
bench::figure hold_drift_uv_10us [format %.4g [expr {$hold_slope * 10e-6 * 1e6}]]
bench::figure hold_drift_c1_uv_10us [format %.4g [expr {$hold_c1 * 10e-6 * 1e6}]]
bench::say "hold drift per 10 ms is extrapolated from a 10 us run"
bench::figure hold_drift_mv_10ms [format %.4g [expr {$hold_slope * 10e-3 * 1e3}]]
