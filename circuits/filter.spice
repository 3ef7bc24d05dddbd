* Loop filter with boost and hold switches
.subckt filter in vtune vbuf hold boost vdd vss

xholdb holdb hold vdd vss sg13g2_inv_1

* C2, 1.0 pF
xc2 in vss cap_cmim w=25.75u l=25.75u

* C1, 40 pF in four plates, above R1
* R1 sits below C1 so that its nodes and the boost switch stay near vss, away from
* the PMOS junction leakage that would otherwise charge C1 in standby
xc1a in c1low cap_cmim w=81.6u l=81.6u
xc1b in c1low cap_cmim w=81.6u l=81.6u
xc1c in c1low cap_cmim w=81.6u l=81.6u
xc1d in c1low cap_cmim w=81.6u l=81.6u

* R1, 17.6 kohm kept and 14.4 kohm shorted by boost
* boost doubles the pump and shorts 45% of R1, the share that relocks fastest at the slow
* corner while the boosted loop keeps 50 degrees of margin at the lock voltage
xr1keep c1low r1mid vss rppd w=0.5u l=34.38u b=0
xr1boost r1mid vss vss rppd w=0.5u l=28.08u b=0
xboost r1mid boost vss vss sg13_lv_nmos w=4u l=0.13u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* hold switch, opened in standby while vbuf takes over the R3 side
* PMOS in its own n-well on the R3 side, which vbuf holds at in's level in standby,
* because a well at vdd leaks into in at 125 C
xhold_n in holdb r3top vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhold_p in hold r3top r3top sg13_lv_pmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrive_n vbuf hold r3top vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrive_p vbuf holdb r3top vdd sg13_lv_pmos w=2u l=0.13u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* R3, 56 kohm
* The third pole sits near 5 MHz, six times the 0.8 MHz crossover. At 33 kohm the
* modulator's shaped noise took the jitter at typical to 1.47 ps; here it is about 1.28 ps
* for 4 degrees of margin.
xr3 r3top vtune vss rppd w=0.5u l=110.0u b=0

* C3, 0.40 pF, which with the varactor's 0.18 pF at vmid and the wire makes 0.6 pF
* the varactor adds 0.20 pF at 0.3 V and 0.04 pF at 0.9 V
xc3 vtune vss cap_cmim w=16.3u l=16.3u
* wire load on vtune
cwire vtune vss 20f
.ends filter
