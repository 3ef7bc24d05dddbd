# Bias generator bench
source [file join [file dirname [info script]] lib bench.tcl]
bench::init
set vdd [bench::corner VDD]
set dir $::env(SIGNOFF_DIR)

# Loads on every output. Each gate line carries one measured unit at 0.3 V
# of drain headroom and 199 more, the most any line feeds.
set loads {
vunit unitd 0 0.3
xunit unitd ibn_cml 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vcmlrest cmlrest 0 0.3
xcmlrest cmlrest ibn_cml 0 0 sg13_lv_nmos w=2u l=0.5u m=199 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vbufunit bufunitd 0 0.3
xbufunit bufunitd ibn_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vbufrest bufrest 0 0.3
xbufrest bufrest ibn_buf 0 0 sg13_lv_nmos w=2u l=0.5u m=199 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vvco ibn_vco vcodiode 0
xvcodiode vcodiode vcodiode 0 0 sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
vpump pumpvdd 0 {vdd}
xpumpdiode iref_cp iref_cp pumpvdd pumpvdd sg13_lv_pmos w=1u l=2u m=14 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* wire load on each tap
clo vlo 0 20f
cmid vmid 0 20f
chi vhi 0 20f
* filter R1, 32 kohm of the same rppd
vr1 r1top 0 1
xr1 r1top 0 0 rppd w=0.5u l=62.74u b=0
xbias en iref_cp ibn_vco ibn_cml ibn_buf vlo vmid vhi vdd 0 bias
}

# Operating point with en high, then low
set text [bench::preamble "* bias operating point"]
append text $loads
append text "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
# Shunt every node by 1 Tohm. At ss, 125 C and bcs passives the first matrix of the operating
# point is singular without it, and the shunt adds about 1 pA a node to the currents read here.
append text {
.options rshunt=1e12
.control
op
let unit_ua = -i(vunit)*1e6
let unit_buf_ua = -i(vbufunit)*1e6
let vco_ua = i(vvco)*1e6
let icp_ref_ua = -i(vpump)*1e6
let r1_ohm = -1/i(vr1)
let on_ua = -i(vdd)*1e6
let vlo_v = v(vlo)
let vmid_v = v(vmid)
let vhi_v = v(vhi)
print unit_ua unit_buf_ua vco_ua icp_ref_ua r1_ohm on_ua vlo_v vmid_v vhi_v
alter ven dc = 0
op
let off_ua = -i(vdd)*1e6
let off_cml_v = v(ibn_cml)
let off_buf_v = v(ibn_buf)
let off_vco_ua = i(vvco)*1e6
let off_cp_ua = -i(vpump)*1e6
print off_ua off_cml_v off_buf_v off_vco_ua off_cp_ua
.endc
.end
}
bench::write bias_op $text
set log [bench::ngspice bias_op]
foreach name {unit_ua unit_buf_ua vco_ua icp_ref_ua r1_ohm on_ua vlo_v vmid_v vhi_v off_ua off_cml_v off_buf_v off_vco_ua off_cp_ua} {
    set op($name) [bench::measured $log $name]
}

# Supply ramp with en tied high, en low at 10 us and high again at 15 us
set text [bench::preamble "* bias start-up"]
append text $loads
append text "vdd vdd 0 pwl 0 0 2u {vdd}\n"
append text "ven en 0 pwl 0 0 2u {vdd} 10u {vdd} 10.1u 0 15u 0 15.1u {vdd}\n"
append text {
.options method=gear
.control
tran 2n 25u
let unit = -i(vunit)*1e6
let ubuf = -i(vbufunit)*1e6
let vco = i(vvco)*1e6
let icp = -i(vpump)*1e6
let supply = -i(vdd)*1e6
meas tran start_unit find unit at=9.9u
meas tran start_ubuf find ubuf at=9.9u
meas tran start_vco find vco at=9.9u
meas tran start_icp find icp at=9.9u
meas tran start_vlo find v(vlo) at=9.9u
meas tran start_vmid find v(vmid) at=9.9u
meas tran start_vhi find v(vhi) at=9.9u
meas tran off_supply find supply at=14.9u
set wr_vecnames
set wr_singlescale
}
append text "wrdata [file join $dir bias_start.txt] unit ubuf vco icp v(vlo) v(vmid) v(vhi)\n"
append text "rusage all\n.endc\n.end\n"
bench::write bias_start $text
set log [bench::ngspice bias_start]

# Start-up passes when every output reaches its operating point within 2%
set start_ok 1
foreach {name reference} {start_unit unit_ua start_ubuf unit_buf_ua start_vco vco_ua start_icp icp_ref_ua start_vlo vlo_v start_vmid vmid_v start_vhi vhi_v} {
    set value [bench::measured $log $name]
    if {abs($value - $op($reference)) > 0.02 * abs($op($reference))} {
        bench::say "start-up: $name is $value against $op($reference)"
        set start_ok 0
    }
}
if {[bench::measured $log off_supply] > 1.0} {
    bench::say "start-up: supply current with en low is [bench::measured $log off_supply] uA"
    set start_ok 0
}

# Settling from en rising, every output to 1%
# A bias that never started has no settling time, so only start_ok is printed for it.
if {$start_ok} {
    set settle [bench::python [bench::path model bias.py] settle [file join $dir bias_start.txt] 15.05e-6 0.01 \
        unit=$op(unit_ua) ubuf=$op(unit_buf_ua) vco=$op(vco_ua) icp=$op(icp_ref_ua) \
        v(vlo)=$op(vlo_v) v(vmid)=$op(vmid_v) v(vhi)=$op(vhi_v)]
    if {![regexp {settle_ns = (\S+)} $settle -> settle_ns]} {
        bench::fail "no settling time in: $settle"
    }
} else {
    bench::say "start-up failed, so the settling time is not measured"
}

# Outputs must be off with en low
if {$op(off_cml_v) > 0.05 || $op(off_buf_v) > 0.05 || $op(off_vco_ua) > 0.1 || $op(off_cp_ua) > 0.1} {
    bench::say "an output stays on with en low"
    set start_ok 0
}

# Pump current times R1 against its nominal 20 uA times 32 kohm
set ratio [expr {$op(icp_ref_ua) * 1e-6 * $op(r1_ohm) / (20e-6 * 32e3)}]

bench::figure unit_ua $op(unit_ua)
bench::figure unit_buf_ua $op(unit_buf_ua)
bench::figure vco_ua $op(vco_ua)
bench::figure icp_ref_ua $op(icp_ref_ua)
bench::figure icp_r1_ratio [format %.4f $ratio]
bench::figure vlo $op(vlo_v)
bench::figure vmid $op(vmid_v)
bench::figure vhi $op(vhi_v)
bench::figure on_ua $op(on_ua)
bench::figure off_ua $op(off_ua)
if {$start_ok} {
    bench::figure settle_ns $settle_ns
}
bench::figure start_ok $start_ok
