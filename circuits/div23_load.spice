* Input stage copy of the CML 2/3 cell

.subckt div23_cml_load clk_p clk_n ibias en vdd vss

* local enable
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter, static
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter, static

* tail gate, passed from the shared line only when enabled
xgaten ibias en tail_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series switch, carries no dc current
xgatep ibias en_b tail_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pairs the nmos so the gate passes at every corner
xgateoff tail_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the tails off when disabled

* clock bias at about 0.74 vdd
xhead bias_top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ header, 50 uA with a small drop
xbiastop bias_top clock_bias vss rppd w=0.5u l=12u b=0  $ 6.3 kohm
xbiasbottom clock_bias vss vss rppd w=0.5u l=34u b=0  $ 17.7 kohm, 0.74 vdd with the top
xbiascap clock_bias vss cap_cmim w=10u l=10u  $ 150 fF, holds the bias against clock feedthrough

* clock coupling
xcoupp clk_p clock_p cap_cmim w=13u l=13u  $ 250 fF, passes about 75% of the divider's swing to the four clock gates (65% at 150 fF)
xcoupn clk_n clock_n cap_cmim w=13u l=13u  $ 250 fF, passes about 75% of the divider's swing to the four clock gates (65% at 150 fF)
xfeedp clock_bias clock_p vss rppd w=0.5u l=10u b=0  $ 5.2 kohm, corner near 120 MHz
xfeedn clock_bias clock_n vss rppd w=0.5u l=10u b=0  $ 5.2 kohm, corner near 120 MHz

* bias guess for the operating point
.nodeset v(clock_bias)=0.86 v(clock_p)=0.86 v(clock_n)=0.86

* four latches held in one state, so that only their clocks move
xlatch1 vdd vss clock_n clock_p hold1_p hold1_n track1 tail_gate vdd vss div23_load_latch
xlatch2 vdd vss clock_p clock_n hold2_p hold2_n track2 tail_gate vdd vss div23_load_latch
xlatch3 vdd vss clock_n clock_p hold3_p hold3_n track3 tail_gate vdd vss div23_load_latch
xlatch4 vdd vss clock_p clock_n hold4_p hold4_n track4 tail_gate vdd vss div23_load_latch

.ends div23_cml_load

* copy of the cell's CML latch
.subckt div23_load_latch d_p d_n ck_p ck_n q_p q_n track tail_gate vdd vss
xloadp vdd q_p vss rppd w=1u l=5.2u b=0  $ about 1.4 kohm, 0.5 V swing at 0.35 mA
xloadn vdd q_n vss rppd w=1u l=5.2u b=0  $ about 1.4 kohm, 0.5 V swing at 0.35 mA
xtrackp q_n d_p track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ moderate inversion, saves headroom
xtrackn q_p d_n track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ moderate inversion, saves headroom
xholdp q_n q_p hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ loop gain near 3 with the loads
xholdn q_p q_n hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ loop gain near 3 with the loads
xclockp track ck_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u  $ low overdrive, steers the tail on the divider's 0.2 V
xclockn hold ck_n tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u  $ low overdrive, steers the tail on the divider's 0.2 V
xtail tail tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=7  $ 7 bias units, 0.35 mA, low overdrive everywhere for headroom at the slow corner
.ends div23_load_latch
