* Reference receiver
.subckt refbuf ref_in ref_clk vdd vss

* threshold replica, a quarter of the first stage
xrepp trip trip vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrepn trip trip vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrepc trip vss cap_cmim w=15u l=15u  $ 0.35 pF holds the threshold against input kickback

* input coupling, 1 pF and 100 kohm put the corner near 1.6 MHz
* The bias comes from the replica, not from feedback, so no Miller gain shrinks the resistor.
xcouple ref_in gate cap_cmim w=25u l=25u
xbias trip gate vss rppd w=0.5u l=196.7u b=0

* first stage, held at its threshold by the replica
xin1p sense gate vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2:1 puts the threshold near mid-supply
xin1n sense gate vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* restore to full swing
xin2p mid sense vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2n mid sense vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin3p drive mid vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xin3n drive mid vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output stage for the detector, a flip-flop clock and a clock buffer
xin4p ref_clk drive vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ about 60 fF of load, 2x fanout per stage
xin4n ref_clk drive vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends refbuf
