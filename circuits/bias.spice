* Bias generator
.subckt bias en iref_cp ibn_vco ibn_cml ibn_buf vlo vmid vhi vdd vss

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* supply ladder, 16 units of 6 kohm, 12.5 uA, a tap every 75 mV
xlsw ltop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 0.2 kohm, taps 0.3% low
xl16 ltop l15 vss rppd w=0.5u l=11.54u b=0
xl15 l15 l14 vss rppd w=0.5u l=11.54u b=0
xl14 l14 l13 vss rppd w=0.5u l=11.54u b=0
xl13 l13 l12 vss rppd w=0.5u l=11.54u b=0
xl12 l12 l11 vss rppd w=0.5u l=11.54u b=0
xl11 l11 vhi vss rppd w=0.5u l=11.54u b=0
xl10 vhi l9 vss rppd w=0.5u l=11.54u b=0
xl9 l9 vmid vss rppd w=0.5u l=11.54u b=0
xl8 vmid l7 vss rppd w=0.5u l=11.54u b=0
xl7 l7 vlo vss rppd w=0.5u l=11.54u b=0
xl6 vlo l5 vss rppd w=0.5u l=11.54u b=0
xl5 l5 l4 vss rppd w=0.5u l=11.54u b=0
xl4 l4 l3 vss rppd w=0.5u l=11.54u b=0
xl3 l3 l2 vss rppd w=0.5u l=11.54u b=0
xl2 l2 l1 vss rppd w=0.5u l=11.54u b=0
xl1 l1 vss vss rppd w=0.5u l=11.54u b=0

* constant-gm core for the amplifier tail
xcp1 ncore pcore vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcp2 pcore pcore vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcn1 ncore ncore vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 4.6 uA at typical
xcn2 pcore ncore score vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ K = 4
xcr1 score cr1 vss rppd w=0.5u l=11.54u b=0  $ 18 kohm in three units
xcr2 cr1 cr2 vss rppd w=0.5u l=11.54u b=0
xcr3 cr2 vss vss rppd w=0.5u l=11.54u b=0

* core start-up
xsu1 start enb vdd vdd sg13_lv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ weak, about 1 uA
xsu2 start ncore vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsu3 pcore start ncore vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsu4 start enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bandgap amplifier, NMOS pair at one Vbe
xat atail ncore vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 19 uA tail
xa1 amir bgb atail vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xa2 pbias bga atail vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xa3 amir amir vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ density of the mirror units, no offset
xa4 pbias amir vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* current-mode bandgap, Vbe/R2 plus dVbe/R1 in each branch, 10 uA
* Its current scales as 1/R like the filter's R1, so pump current times R1
* holds, and the bias unit moves only with the rppd sheet spread.
xga bga pbias vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ mirror unit, 10 uA
xgb bgb pbias vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbq1 bga bga vss vss npn13G2
xr1a bgb r1a vss rppd w=0.5u l=14.14u b=0  $ R1, 14.5 kohm
xr1b r1a bgq vss rppd w=0.5u l=14.14u b=0
xbq2 bgq bgq vss vss npn13G2 m=8  $ 8:1 for 54 mV of dVbe
xr2a bga vss vss rppd w=0.5u l=218.2u b=0  $ R2, 7.6 R1 for a flat current
xr2b bgb vss vss rppd w=0.5u l=218.2u b=0

* bandgap start-up, pulls the mirror gates down until bq1 conducts
* With both transistors off, any current through the R2 pair balances the
* amplifier, so a copy of bq1 senses its current instead of a gate threshold.
xbs1 kick enb vdd vdd sg13_lv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ 0.7 to 1.6 uA, below bq1's 3.8 uA
xbq3 kick bga vss vss npn13G2
xbs3 pbias kick vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak, no overshoot on release
xbs4 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cascode gate replica, source at 0.3 V from 50 uA into 6 kohm
xrp rcasc pbias vdd vdd sg13_lv_pmos w=8u l=2u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 5 units, 50 uA
xrd rcasc rcasc rsrc vss sg13_lv_nmos w=2u l=0.25u m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ density of the cascodes
xrr rsrc vss vss rppd w=0.5u l=11.54u b=0
xrw rcasc vcasc vss rppd w=0.5u l=11.54u b=0
xrc vcasc vss cap_cmim w=11u l=11u  $ 0.2 pF, fast enough to lead the lines at turn-on

* ibn_cml, two units at the tail's 0.3 V of drain headroom
xcm ibn_cml pbias vdd vdd sg13_lv_pmos w=8u l=2u m=10 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 10 units, 100 uA
xcc ibn_cml vcasc cmld vss sg13_lv_nmos w=2u l=0.25u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ holds cmld at 0.3 V
xcu cmld ibn_cml vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 bias units, 50 uA each
xcd ibn_cml vss cap_cmim w=36u l=36u  $ 2 pF against tail kickback

* ibn_buf, a copy of ibn_cml
xbm ibn_buf pbias vdd vdd sg13_lv_pmos w=8u l=2u m=10 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbc ibn_buf vcasc bufd vss sg13_lv_nmos w=2u l=0.25u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu bufd ibn_buf vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbd ibn_buf vss cap_cmim w=36u l=36u

* ibn_vco into the core's diode
xvm ibn_vco pbias vdd vdd sg13_lv_pmos w=8u l=2u m=10 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 10 units, 100 uA

* iref_cp sink, cascoded like the tails
xpm cpd pbias vdd vdd sg13_lv_pmos w=8u l=2u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 2 units, 20 uA
xpc cpd vcasc cpx vss sg13_lv_nmos w=2u l=0.25u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpd cpx cpd vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoc iref_cp vcasc cpo vss sg13_lv_nmos w=2u l=0.25u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ needs 0.4 V on iref_cp
xpo cpo cpd vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* power-down clamps
xoff1 pcore en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff2 ncore enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff3 pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff4 vcasc enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff5 ibn_cml enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff6 ibn_buf enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff7 ibn_vco enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff8 cpd enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends bias
