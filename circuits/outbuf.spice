* CML to CMOS output buffer

.subckt outbuf in_p in_n out en vdd vss

* local enable
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter, static
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter, static
xhead rail_high en_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u  $ header, under 20 mV at the receivers' crowbar current
xfoot rail_low en vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ footer, under 20 mV at the receivers' crowbar current

* input coupling
xcoupp in_p gate_p cap_cmim w=10u l=10u  $ 160 fF, about five times the receiver gate with Miller
xcoupn in_n gate_n cap_cmim w=10u l=10u  $ 160 fF, about five times the receiver gate with Miller

* self-biased receivers
xrecpp sense_p gate_p rail_high vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=2.04p as=2.04p pd=14.04u ps=14.04u  $ gain near 6 at 1.6 GHz
xrecpn sense_p gate_p rail_low vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.36u ps=7.36u  $ balances the pmos at mid-rail
xrecnp sense_n gate_n rail_high vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=2.04p as=2.04p pd=14.04u ps=14.04u  $ copy of the other receiver
xrecnn sense_n gate_n rail_low vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.36u ps=7.36u  $ copy of the other receiver
xbiasp sense_p gate_p vss rppd w=0.5u l=20u b=0  $ 10.5 kohm, corner near 90 MHz with the coupling cap
xbiasn sense_n gate_n vss rppd w=0.5u l=20u b=0  $ 10.5 kohm, corner near 90 MHz with the coupling cap

* cross-coupling pins the two crossings together
xcrosspp sense_n sense_p rail_high vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ a third of the receiver, cannot latch against it
xcrosspn sense_n sense_p rail_low vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ a third of the receiver, cannot latch against it
xcrossnp sense_p sense_n rail_high vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ a third of the receiver, cannot latch against it
xcrossnn sense_p sense_n rail_low vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ a third of the receiver, cannot latch against it

* defined level when disabled
xparkp sense_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only holds the node
xparkn sense_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only holds the node

* second self-biased stage, so no fixed threshold meets the slow edge
xcoup2 sense_n gate1 cap_cmim w=8.5u l=8.5u  $ 110 fF, about five times the stage gate
xcoup2d sense_p gate1d cap_cmim w=8.5u l=8.5u  $ equal load on the other receiver
xst1p stage1 gate1 rail_high vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ fanout near 3 into the output stage
xst1n stage1 gate1 rail_low vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ fanout near 3 into the output stage
xdummyp spare gate1d rail_high vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ equal load on the other receiver
xdummyn spare gate1d rail_low vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ equal load on the other receiver
xbias1 stage1 gate1 vss rppd w=0.5u l=20u b=0  $ 10.5 kohm, corner near 140 MHz
xbias1d spare gate1d vss rppd w=0.5u l=20u b=0  $ 10.5 kohm, corner near 140 MHz
xparkout stage1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the output low when disabled

* output stage
xst3p out stage1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7 ad=4.76p as=4.76p pd=32.76u ps=32.76u  $ drives inv_4 and 50 fF in about 25 ps
xst3n out stage1 vss vss sg13_lv_nmos w=8.9u l=0.13u ng=5 ad=3.026p as=3.026p pd=21.2u ps=21.2u  $ wider than the usual half, centres the duty cycle over the corners behind the CML buffer

.ends outbuf
