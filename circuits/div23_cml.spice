* CML 2/3 divider cell

.subckt div23_cml clk_p clk_n p modin modout out ibias en vdd vss

* cell with its reset held low
xcell clk_p clk_n p modin modout out out_b ibias en vss vdd vss div23_cml_reset
.ends div23_cml

* the cell with its reset, which the divider chain uses
.subckt div23_cml_reset clk_p clk_n p modin modout out out_b ibias en rst vdd vss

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

* modulus input
xmodinp modin_b modin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ drives the 24 um modulus gate inside the modulus loop
xmodinn modin_b modin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the 24 um modulus gate inside the modulus loop

* state flip-flop, s takes not (s or (mod and p))
xstatemaster state_n state_p clock_n clock_p smaster_p smaster_n strack tail_gate vdd vss div23_cml_latch
xstateslave smaster_p smaster_n clock_p clock_n state_p state_n sslave tail_gate vdd vss div23_cml_latch
xswallow smaster_p mod_p swallow_mid vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=8.16p as=8.16p pd=53.44u ps=53.44u  $ three times the track device, wins over it
xprogram swallow_mid p strack vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u  $ series switch, small drop

* cancel the program switch's charge
* An edge of p on the 32 um switch kicks strack, and with a weak clock at slow the state
* master lost its value when p changed just after an output edge. A half-size device
* on the inverse of p, with drain and source on strack, takes that charge back.
xprograminvp program_b p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ edge close to the register's buf_4 on p
xprograminvn program_b p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ edge close to the register's buf_4 on p
xcancel strack program_b strack vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=37.44u ps=37.44u  $ half of xprogram, both ends take channel charge

* modulus flip-flop, mod takes modin and s
xmodmaster state_p state_n clock_n clock_p mmaster_p mmaster_n mtrack tail_gate vdd vss div23_cml_latch
xmodslave mmaster_p mmaster_n clock_p clock_n mod_p mod_n mslave tail_gate vdd vss div23_cml_latch
xgatemod mmaster_p modin_b mtrack vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=8.16p as=8.16p pd=53.44u ps=53.44u  $ three times the track device, wins over it

* reset, s low and mod high as just after an output edge
xresetstate smaster_p rst strack vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=8.16p as=8.16p pd=53.44u ps=53.44u  $ three times the track device, wins over it
xresetmod mmaster_n rst mtrack vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=8.16p as=8.16p pd=53.44u ps=53.44u  $ three times the track device, wins over it

* CMOS outputs
xconvout state_p state_n out out_b tail_gate en vdd vss div23_cml_convert
xconvmod mod_p mod_n modout modout_b tail_gate en vdd vss div23_cml_convert

* start each latch in the reset state, away from the balance point that a noiseless simulation keeps
.nodeset v(smaster_p)=0.7 v(smaster_n)=1.2 v(state_p)=0.7 v(state_n)=1.2 v(mmaster_p)=1.2 v(mmaster_n)=0.7 v(mod_p)=1.2 v(mod_n)=0.7
+ v(clock_bias)=0.86 v(clock_p)=0.86 v(clock_n)=0.86

.ends div23_cml_reset

* CML latch, transparent while ck_p is high
.subckt div23_cml_latch d_p d_n ck_p ck_n q_p q_n track tail_gate vdd vss
xloadp vdd q_p vss rppd w=1u l=5.2u b=0  $ about 1.4 kohm, 0.5 V swing at 0.35 mA
xloadn vdd q_n vss rppd w=1u l=5.2u b=0  $ about 1.4 kohm, 0.5 V swing at 0.35 mA
xtrackp q_n d_p track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ moderate inversion, saves headroom
xtrackn q_p d_n track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ moderate inversion, saves headroom
xholdp q_n q_p hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ loop gain near 3 with the loads
xholdn q_p q_n hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ loop gain near 3 with the loads
xclockp track ck_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u  $ low overdrive, steers the tail on the divider's 0.2 V
xclockn hold ck_n tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u  $ low overdrive, steers the tail on the divider's 0.2 V
xtail tail tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=7  $ 7 bias units, 0.35 mA, low overdrive everywhere for headroom at the slow corner
.ends div23_cml_latch

* CML to CMOS, dc coupled so that a lone pulse passes
.subckt div23_cml_convert in_p in_n out sense_b tail_gate en vdd vss
xpairp mirror in_p common vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ full switching on 0.5 V swing
xpairn sense in_n common vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ full switching on 0.5 V swing
xloadd mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ mirror, 0.5 mA at the drop it had at 0.3 mA
xloadm sense mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ mirror, 0.5 mA at the drop it had at 0.3 mA
xtail common tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=10  $ 10 bias units, 0.5 mA, slews the mirror output inside the modulus loop
xpark sense en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the node high when disabled
xinv1p sense_b sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ squares the mirror output
xinv1n sense_b sense vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ switches early on the slow rise of the mirror output
xinv2p out sense_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ drives the next cell's two flip-flops and wire
xinv2n out sense_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the next cell's two flip-flops and wire
.ends div23_cml_convert
