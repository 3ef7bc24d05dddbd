Loop filter with boost and hold switches
.subckt filter in vtune vbuf hold boost vdd vss

xholdb holdb hold vdd vss sg13g2_inv_1
xboostb boostb boost vdd vss sg13g2_inv_1

* C2, 1.0 pF
xc2 in vss cap_cmim w=25.75u l=25.75u

* R1, 22.4 kohm kept and 9.6 kohm shorted by boost
xr1keep in r1mid vss rppd w=0.5u l=43.83u b=0
xr1boost r1mid r1low vss rppd w=0.5u l=18.63u b=0
xboost_n r1mid boost r1low vss sg13_lv_nmos w=16u l=0.13u m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xboost_p r1mid boostb r1low vdd sg13_lv_pmos w=32u l=0.13u m=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u

* C1, 40 pF in four plates
xc1a r1low vss cap_cmim w=81.6u l=81.6u
xc1b r1low vss cap_cmim w=81.6u l=81.6u
xc1c r1low vss cap_cmim w=81.6u l=81.6u
xc1d r1low vss cap_cmim w=81.6u l=81.6u

* hold switch, opened in standby while vbuf takes over the R3 side
xhold_n in holdb r3top vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhold_p in hold r3top vdd sg13_lv_pmos w=2u l=0.13u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrive_n vbuf hold r3top vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrive_p vbuf holdb r3top vdd sg13_lv_pmos w=2u l=0.13u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* R3, 33 kohm
xr3 r3top vtune vss rppd w=0.5u l=64.71u b=0

* C3, 0.28 pF, which with about 0.3 pF of varactor gate and the wire makes 0.6 pF
xc3 vtune vss cap_cmim w=13.6u l=13.6u
* wire load on vtune
cwire vtune vss 20f
.ends filter
