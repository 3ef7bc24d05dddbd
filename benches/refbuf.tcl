# Reference receiver bench
source [file join [file dirname [info script]] lib bench.tcl]
bench::init
set vdd [bench::corner VDD]
set dir $::env(SIGNOFF_DIR)

# One receiver for a full-swing reference and one for 400 mV peak to peak,
# each on its own supply and with the logic's clock pin, a clock buffer and
# the wire as its load. Both sources give 200 ps edges through 50 ohm.
# A step in series holds each source at its mean for the operating point,
# so the coupling capacitor starts charged as it is after power-up.
set period 10e-9
set stop 300e-9
set from 100e-9
set low [expr {$vdd / 2 - 0.2}]
set high [expr {$vdd / 2 + 0.2}]
set text [bench::preamble "* reference receiver"]
append text "
vlogic logic 0 {vdd}

* full swing
vfull full 0 {vdd}
vsourcefull sourcefull meanfull pulse(0 $vdd 1n 200p 200p 4.8n $period)
vmeanfull meanfull 0 pwl(0 [expr {$vdd / 2}] 1n [expr {$vdd / 2}] 1.2n 0)
rsourcefull sourcefull infull 50
xfull infull clkfull full 0 refbuf
xflopfull qfull dfull clkfull dfull logic logic 0 sg13g2_dfrbp_1
xbuffull buffull clkfull logic 0 sg13g2_buf_4
* wire load on ref_clk
cwirefull clkfull 0 20f

* 400 mV peak to peak
vsmall small 0 {vdd}
vsourcesmall sourcesmall meansmall pulse($low $high 1n 200p 200p 4.8n $period)
vmeansmall meansmall 0 pwl(0 0.2 1n 0.2 1.2n 0)
rsourcesmall sourcesmall insmall 50
xsmall insmall clksmall small 0 refbuf
xflopsmall qsmall dsmall clksmall dsmall logic logic 0 sg13g2_dfrbp_1
xbufsmall bufsmall clksmall logic 0 sg13g2_buf_4
* wire load on ref_clk
cwiresmall clksmall 0 20f

.options method=trap
.control
tran 5p $stop 0 20p
meas tran full_ua avg i(vfull) from=$from to=$stop
meas tran small_ua avg i(vsmall) from=$from to=$stop
set wr_vecnames
set wr_singlescale
wrdata [file join $dir refbuf.txt] v(infull) v(clkfull) v(insmall) v(clksmall)
rusage all
.endc
.end
"
bench::write refbuf $text
set log [bench::ngspice refbuf]
set full_ua [expr {-1e6 * [bench::measured $log full_ua]}]
set small_ua [expr {-1e6 * [bench::measured $log small_ua]}]

# Duty cycle and delay over the last 20 cycles
set data [file join $dir refbuf.txt]
set half [expr {$vdd / 2}]
set duty [bench::python -m model.waves duty $data $half $from v(clkfull) v(clksmall)]
regexp {duty_v_clkfull = (\S+)} $duty -> duty_full
regexp {duty_v_clksmall = (\S+)} $duty -> duty_small
set delay [bench::python -m model.bias delay $data v(infull) v(clkfull) $half rise rise $from]
regexp {delay_ps = (\S+)} $delay -> delay_full
set delay [bench::python -m model.bias delay $data v(insmall) v(clksmall) $half rise rise $from]
regexp {delay_ps = (\S+)} $delay -> delay_small

bench::figure refbuf_duty_pct $duty_full
bench::figure refbuf_delay_ps $delay_full
bench::figure refbuf_ua $full_ua
bench::figure refbuf_small_duty_pct $duty_small
bench::figure refbuf_small_delay_ps $delay_small
bench::figure refbuf_small_ua $small_ua
