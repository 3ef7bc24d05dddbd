* CML to CMOS output buffer

.subckt outbuf in_p in_n out en vdd vss

* local enable
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter, static
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter, static
xhead rail_high en_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u  $ header, about 30 mV at the receivers' crowbar current
xfoot rail_low en vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ footer, matches the header

* tail bias, one local bias unit
xbiashead bias_top en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ header, small drop at 50 uA
xbiasres bias_top tail_gate vss rppd w=0.5u l=27u b=0  $ 14 kohm, about 50 uA into the diode
xbiasdiode tail_gate tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one bias unit
xbiasoff tail_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the tail off when disabled

* input pair, switches on the sign of in_p - in_n
xpairp amp_n in_p tail vss sg13_lv_nmos w=16u l=0.2u ng=8 ad=5.44p as=5.44p pd=37.44u ps=37.44u  $ long channel, so length mismatch moves the offset less
xpairn amp_p in_n tail vss sg13_lv_nmos w=16u l=0.2u ng=8 ad=5.44p as=5.44p pd=37.44u ps=37.44u  $ long channel, so length mismatch moves the offset less
xloadp vdd amp_p vss rppd w=4u l=5u b=0  $ about 340 ohm, 0.42 V swing, wide for matching
xloadn vdd amp_n vss rppd w=4u l=5u b=0  $ about 340 ohm, 0.42 V swing, wide for matching
xtail tail tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=32  $ 32 bias units, about 1.2 mA at the tail's 0.3 V

* receiver coupling
xcoupp amp_p gate_p cap_cmim w=10u l=10u  $ 150 fF, about three times the receiver gate with Miller
xcoupn amp_n gate_n cap_cmim w=10u l=10u  $ 150 fF, equal load on the pair

* self-biased receivers
* Only sense_p drives the output. The receivers are not cross-coupled, because coupling
* them moved each one's crossing with the other's mismatch and doubled the delay spread.
xrecpp sense_p gate_p rail_high vdd sg13_lv_pmos w=12u l=0.2u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u  $ long channel against length mismatch
xrecpn sense_p gate_p rail_low vss sg13_lv_nmos w=6u l=0.2u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u  $ balances the pmos at mid-rail
xrecnp sense_n gate_n rail_high vdd sg13_lv_pmos w=12u l=0.2u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u  $ copy of the other receiver
xrecnn sense_n gate_n rail_low vss sg13_lv_nmos w=6u l=0.2u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u  $ copy of the other receiver
xbiasp sense_p gate_p vss rppd w=0.5u l=20u b=0  $ 10.5 kohm, corner near 70 MHz with the coupling cap
xbiasn sense_n gate_n vss rppd w=0.5u l=20u b=0  $ 10.5 kohm, corner near 70 MHz with the coupling cap

* defined level when disabled
xparkp sense_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only holds the node
xparkn sense_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only holds the node

* output stage, self-biased and coupled from the receiver
xheadout rail_out en_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=13.6p as=13.6p pd=86.8u ps=86.8u  $ header of the output stage alone, under 40 mV at its peak current
xcoupout sense_p gate_out cap_cmim w=14u l=14u  $ 290 fF, about four times the output gate with Miller
xoutp out gate_out rail_out vdd sg13_lv_pmos w=14u l=0.2u ng=7 ad=4.76p as=4.76p pd=32.76u ps=32.76u  $ drives inv_4 and 50 fF
xoutn out gate_out vss vss sg13_lv_nmos w=4.4u l=0.2u ng=2 ad=1.496p as=1.496p pd=10.16u ps=10.16u  $ sets the duty cycle to 50%, about 0.85% a micrometre
xbiasout out gate_out vss rppd w=0.5u l=20u b=0  $ 10.5 kohm, corner near 50 MHz
xparkout out en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the output low when disabled

* start the self-biased stages at their trip points
* Without these the operating point of some mismatch samples needs source stepping, and
* gmin stepping on the way reports a singular matrix.
.nodeset v(tail_gate)=0.5 v(tail)=0.3 v(gate_p)=0.55 v(gate_n)=0.55 v(sense_p)=0.55 v(sense_n)=0.55 v(gate_out)=0.6 v(out)=0.6

.ends outbuf
