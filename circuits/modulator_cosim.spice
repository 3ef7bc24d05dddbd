* Modulator co-simulation

* The deck must define the model modulator_rtl, because its arguments name the
* compiled top and carry the fraction and integer part of the run. Its delay
* stands for the clock-to-output delay of a kit flip-flop (sg13g2_dfrbp_1 at
* typical, 0.18 to 0.19 ns), since the RTL has none and d_cosim adds 1 ns
* unless told otherwise. For example:
*   .model modulator_rtl d_cosim simulation="ivlng" delay=180p
*   + sim_args=["/path/to/build/rtl/cosim_top.vvp" "+fraction=19661" "+integer=15"]
* The bridges switch at fractions of the parameter vdd and refer to ground,
* so vss must be the ground node.
.subckt modulator_cosim fb rst_n m0 m1 m2 m3 m4 vdd vss

* Buffer the clock and reset into the bridge
xfb_buffer fb_kit fb vdd vss sg13g2_buf_1
xrst_buffer rst_kit rst_n vdd vss sg13g2_buf_1

* Sample the buffered inputs
* Use one threshold, because a bridge input between in_low and in_high reads
* as unknown and a 0-x-1 clock edge counts twice in the RTL.
ainputs [fb_kit rst_kit] [fb_digital rst_digital] modulator_sample
.model modulator_sample adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* Run the modulator RTL, the first pin of a vector is its top bit
artl [fb_digital rst_digital] [m4_digital m3_digital m2_digital m1_digital m0_digital] modulator_rtl

* Drive the modulus into the kit buffers
* Keep the bridge ramp at 5 ps. With 30 or 100 ps ramps, a run at a 2 or 5 ps
* step stopped with timestep too small at the first source breakpoint after a
* modulus change. The kit buffer sets the real edge.
aoutputs [m4_digital m3_digital m2_digital m1_digital m0_digital] [m4_bridge m3_bridge m2_bridge m1_bridge m0_bridge]
+ modulator_drive
.model modulator_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=5p t_fall=5p

* Buffer the modulus onto the analog nets
xm0_buffer m0 m0_bridge vdd vss sg13g2_buf_1
xm1_buffer m1 m1_bridge vdd vss sg13g2_buf_1
xm2_buffer m2 m2_bridge vdd vss sg13g2_buf_1
xm3_buffer m3 m3_bridge vdd vss sg13g2_buf_1
xm4_buffer m4 m4_bridge vdd vss sg13g2_buf_1

* Wire load estimate on each modulus net
cwire_m0 m0 vss 20f
cwire_m1 m1 vss 20f
cwire_m2 m2 vss 20f
cwire_m3 m3 vss 20f
cwire_m4 m4 vss 20f

.ends modulator_cosim
