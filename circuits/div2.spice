* CML divide-by-two

.subckt div2 clk_p clk_n i_p i_n q_p q_n ibias en vdd vss

* local enable
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter, static
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter, static

* tail gate, passed from the shared line only when enabled
xgaten ibias en tail_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series switch, carries no dc current
xgatep ibias en_b tail_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pairs the nmos so the gate passes at every corner
xgateoff tail_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the tails off when disabled

* clock bias at about 0.8 vdd, high so that the tails keep their headroom at the slow corner
xhead bias_top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ header, 50 uA with a small drop
xbiastop bias_top clock_bias vss rppd w=0.5u l=9u b=0  $ 4.7 kohm
xbiasbottom clock_bias vss vss rppd w=0.5u l=37u b=0  $ 19.3 kohm, 0.8 vdd with the top
xbiascap clock_bias vss cap_cmim w=10u l=10u  $ 150 fF, holds the bias against clock feedthrough

* clock coupling
xcoupp clk_p clock_p cap_cmim w=12u l=12u  $ 220 fF against about 70 fF of clock gates, so that the clock locks the latches down to 2.5 GHz
xcoupn clk_n clock_n cap_cmim w=12u l=12u  $ 220 fF against about 70 fF of clock gates, so that the clock locks the latches down to 2.5 GHz
xfeedp clock_bias clock_p vss rppd w=0.5u l=10u b=0  $ 5.2 kohm, corner near 110 MHz
xfeedn clock_bias clock_n vss rppd w=0.5u l=10u b=0  $ 5.2 kohm, corner near 110 MHz

* master makes I, slave makes Q
xmaster q_n q_p clock_p clock_n i_p i_n tail_gate vdd vss div2_latch
xslave i_p i_n clock_n clock_p q_p q_n tail_gate vdd vss div2_latch

* start away from the balance point, which a noiseless simulation keeps
.nodeset v(i_p)=1.2 v(i_n)=0.8 v(clock_bias)=0.95 v(clock_p)=0.95 v(clock_n)=0.95

.ends div2

* CML latch, transparent while ck_p is high
.subckt div2_latch d_p d_n ck_p ck_n q_p q_n tail_gate vdd vss
xloadp vdd q_p vss rppd w=2u l=4u b=0  $ about 560 ohm, 0.5 V swing at 1 mA
xloadn vdd q_n vss rppd w=2u l=4u b=0  $ about 560 ohm, 0.5 V swing at 1 mA
xtrackp q_n d_p track vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ 1 mA in moderate inversion, saves headroom at the slow corner
xtrackn q_p d_n track vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ 1 mA in moderate inversion, saves headroom at the slow corner
xholdp q_n q_p hold vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ loop gain near 3 with the loads
xholdn q_p q_n hold vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ loop gain near 3 with the loads
xclockp track ck_p tail vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ steers the whole tail on half the swing
xclockn hold ck_n tail vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ steers the whole tail on half the swing
xtail tail tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=20  $ 20 bias units, 1 mA
.ends div2_latch
