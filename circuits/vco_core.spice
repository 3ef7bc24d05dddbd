* NMOS cross-coupled oscillator core
.subckt vco_core tank_p tank_n ibias en tail0 tail1 tail2 vdd vss

* cross-coupled pair at twice minimum length
* 160u: gm of about 20 mS a side at 1.4 mA, so the lowest band starts at the slow corner with trim 0
xpp tank_p tank_n source vss sg13_lv_nmos w=160u l=0.26u ng=80 ad=54.4p as=54.4p pd=374.4u ps=374.4u
xpn tank_n tank_p source vss sg13_lv_nmos w=160u l=0.26u ng=80 ad=54.4p as=54.4p pd=374.4u ps=374.4u

* mirror diode, 4 fingers of 4u x 1u for the 100 uA reference
xdiode ibias ibias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u

* gate filter between the diode and the tail gates
* the mirror copies the diode 41 times at trim 4, so the bias block's flicker would dominate the
* oscillator's noise; 200 kohm against the tail gates and 4 pF puts the corner near 90 kHz
xrfilter ibias gfilter vss rppd w=0.5u l=392u b=0
xcfilter gfilter vss cap_cmim w=51.6u l=51.6u

* bypass while the core is off and for about 90 ns after en rises
* 8u trims the gates to the diode with a time constant of about 13 ns, well inside the window
xbypass ibias bypass gfilter vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* half of xbypass, turned on as xbypass turns off, to take back the charge it leaves on the gates
xbypassdummy gfilter bypassn gfilter vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 100 kohm and 1.25 pF against the inverter's threshold, about 115 ns at slow
xrdelay onbase enlate vss rppd w=0.5u l=196u b=0
xcdelay enlate vss cap_cmim w=28.9u l=28.9u
xbypassdrive bypass enlate vdd vss sg13g2_inv_1
xbypassn bypassn bypass vdd vss sg13g2_inv_1

* wake charge
* In standby the tail's channel empties behind the open footer, and on wake it takes about 0.77 pC
* from its gates (4.6 fC a finger at typical). The filter capacitor must stay wired to the gates,
* because their ripple at twice the oscillation frequency shapes the tail current and moves the
* frequency. Each capacitor below is kicked from 0 to vdd as the footer closes and hands the gates
* the channel charge of its own fingers, so the diode only trims the rest.
* 0.47 pF: the 120 fixed fingers and the footer's coupling, 565 fC at typical
xcwake gfilter kick cap_cmim w=17.7u l=17.7u
* 42, 84 and 169 fF: the 11, 22 and 44 trim fingers
xcwake0 gfilter kick0 cap_cmim w=5.3u l=5.3u
xcwake1 gfilter kick1 cap_cmim w=7.5u l=7.5u
xcwake2 gfilter kick2 cap_cmim w=10.6u l=10.6u
* drivers let go of the capacitors when the bypass opens
* Driven, the capacitors would add 0.77 pF to the gates and change the core's own start-up,
* which the tuning bench reads 3 to 6 ns into each run.
xkick kick offbase bypassn vdd vss sg13g2_einvn_2
xkick0 kick0 want0 bypassn vdd vss sg13g2_einvn_2
xkick1 kick1 want1 bypassn vdd vss sg13g2_einvn_2
xkick2 kick2 want2 bypassn vdd vss sg13g2_einvn_2
xwant0 want0 onbase tail0 vdd vss sg13g2_nand2_1
xwant1 want1 onbase tail1 vdd vss sg13g2_nand2_1
xwant2 want2 onbase tail2 vdd vss sg13g2_nand2_1

* tail, 25 uA a finger
* 120 fingers: 3.0 mA with every trim bit low
xtail source gfilter foot vss sg13_lv_nmos w=480u l=1u ng=120 ad=163.2p as=163.2p pd=1041.6u ps=1041.6u
* 11, 22 and 44 fingers: 0.275, 0.55 and 1.1 mA trim steps, 4.925 mA at code 7
xtrim0 source g0 foot vss sg13_lv_nmos w=44u l=1u ng=11 ad=14.96p as=14.96p pd=95.48u ps=95.48u
xtrim1 source g1 foot vss sg13_lv_nmos w=88u l=1u ng=22 ad=29.92p as=29.92p pd=190.96u ps=190.96u
xtrim2 source g2 foot vss sg13_lv_nmos w=176u l=1u ng=44 ad=59.84p as=59.84p pd=381.92u ps=381.92u

* footer, 20 mV at 5 mA
* the footer alone switches the core, so the tail gates keep their filtered bias through standby
* and the core restarts at full current without waiting for the filter
xfoot foot onbase vss vss sg13_lv_nmos w=200u l=0.13u ng=50 ad=68p as=68p pd=434u ps=434u

* enable and trim decode
xenb offbase en vdd vss sg13g2_inv_1
xenon onbase offbase vdd vss sg13g2_inv_1
xt0b off0 tail0 vdd vss sg13g2_inv_1
xt1b off1 tail1 vdd vss sg13g2_inv_1
xt2b off2 tail2 vdd vss sg13g2_inv_1

* trim gate switches, series pass from the filtered line and a pull-down for each section
xs0 gfilter tail0 g0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp0 g0 off0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1 gfilter tail1 g1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 g1 off1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2 gfilter tail2 g2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 g2 off2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vco_core
