# Quadrature divider and output buffer bench

source [file join [file dirname [info script]] lib bench.tcl]
bench::init

set vdd [bench::corner VDD]
set seed [bench::seed]

# Clock frequencies and windows, in oscillator periods
# The second frequency follows the first in the same run, so its buffers start near their
# mean and settle in 4 periods instead of 14. Each window holds six output cycles, because
# the edges alternate by about 0.3 degree from one output cycle to the next.
set first 3.2e9
set second 3.05e9
set first_settle 14
set first_stop 26
set second_settle 4
set second_stop 16

# Clock phase, continuous across the change of frequency
set change [expr {$first_stop / $first}]
set stop [expr {$change + $second_stop / $second}]
set phase "2*pi*($first*min(time,$change)+$second*max(time-$change,0))"

# Step for 50 points a cycle at the higher frequency
set step [expr {1.0 / $first / 50.0}]

set text [bench::preamble "Quadrature divider at $first and $second Hz" clock_out]
append text "
* supply and enable
vsupply vdd 0 {vdd}
venable en 0 {vdd}

* bias and the loads on its other outputs
xbias en iref_cp ibn_vco ibias_cml ibias_buf vlo vmid vhi vdd 0 bias
xpumpdiode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcorediode ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tank-like clock, about the tank's 160 ohm a side at resonance
btankp sourcep 0 v={vdd}+0.5*sin($phase)
btankn sourcen 0 v={vdd}-0.5*sin($phase)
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
meas tran supply avg i(vsupply) from=[expr {$first_settle / $first}] to=$change
set wr_vecnames
set wr_singlescale
wrdata divider.dat v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n)
rusage time
.endc
.end
"
bench::write divider $text
set log [bench::ngspice divider]
set supply [expr {-1000.0 * [bench::measured $log supply]}]
bench::say "supply current $supply mA at $first Hz, seed $seed"

# Measure each window and keep the worst
set data [file join $bench::dir divider.dat]
set worst_quad 0.0
set duty_min 100.0
set duty_max 0.0
foreach {frequency start end} [list \
        $first [expr {$first_settle / $first}] $change \
        $second [expr {$change + $second_settle / $second}] $stop] {
    set text [bench::python -m model.divider outputs $data [expr {$vdd / 2}] $start $end \
        v(clk_i_p) v(clk_q_p) v(clk_i_n) v(clk_q_n)]
    set errors 0
    set duties 0
    foreach line [split [string trim $text] "\n"] {
        if {[regexp {^quad_error_deg = (\S+)$} $line -> error]} {
            bench::say "$frequency Hz: quadrature error $error deg"
            set worst_quad [expr {max($worst_quad, $error)}]
            incr errors
        } elseif {[regexp {^duty_\S+ = (\S+)$} $line -> duty]} {
            set duty_min [expr {min($duty_min, $duty)}]
            set duty_max [expr {max($duty_max, $duty)}]
            incr duties
        } else {
            bench::fail "unparsed output line: $line"
        }
    }
    if {$errors != 1 || $duties != 4} {
        bench::fail "the output measurement at $frequency Hz gave $errors quadrature and $duties duty figures, not 1 and 4"
    }
}

bench::figure quad_error_deg $worst_quad
bench::figure duty_min_pct $duty_min
bench::figure duty_max_pct $duty_max
bench::figure supply_ma $supply
