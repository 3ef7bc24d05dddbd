* CML buffer

.subckt cml_buffer in_p in_n out_p out_n ibias en vdd vss

* local enable
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter, static
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter, static

* tail gate, passed from the shared line only when enabled
xgaten ibias en tail_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series switch, carries no dc current
xgatep ibias en_b tail_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pairs the nmos so the gate passes at every corner
xgateoff tail_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the tail off when disabled

* differential pair
xloadp vdd out_p vss rppd w=3u l=4u b=0  $ about 370 ohm, 0.55 V swing at 1.5 mA, low enough to drive two receivers
xloadn vdd out_n vss rppd w=3u l=4u b=0  $ about 370 ohm, 0.55 V swing at 1.5 mA, low enough to drive two receivers
xpairp out_n in_p common vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=3.4p as=3.4p pd=23.4u ps=23.4u  $ half the latch devices, a light load on the divider
xpairn out_p in_n common vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=3.4p as=3.4p pd=23.4u ps=23.4u  $ half the latch devices, a light load on the divider
xtail common tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=30  $ 30 bias units, 1.5 mA

.ends cml_buffer
