* NMOS cross-coupled oscillator core
.subckt vco_core tank_p tank_n ibias en tail0 tail1 tail2 vdd vss

* cross-coupled pair at twice minimum length
* 160u: gm of about 20 mS a side at 1.4 mA, so the lowest band starts at the slow corner with trim 0
xpp tank_p tank_n source vss sg13_lv_nmos w=160u l=0.26u ng=80 ad=54.4p as=54.4p pd=374.4u ps=374.4u
xpn tank_n tank_p source vss sg13_lv_nmos w=160u l=0.26u ng=80 ad=54.4p as=54.4p pd=374.4u ps=374.4u

* mirror diode, 4 fingers of 4u x 1u for the 100 uA reference
xdiode ibias ibias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u

* tail, 25 uA a finger
* 120 fingers: 3.0 mA with every trim bit low
xtail source gbase foot vss sg13_lv_nmos w=480u l=1u ng=120 ad=163.2p as=163.2p pd=1041.6u ps=1041.6u
* 11, 22 and 44 fingers: 0.275, 0.55 and 1.1 mA trim steps, 4.925 mA at code 7
xtrim0 source g0 foot vss sg13_lv_nmos w=44u l=1u ng=11 ad=14.96p as=14.96p pd=95.48u ps=95.48u
xtrim1 source g1 foot vss sg13_lv_nmos w=88u l=1u ng=22 ad=29.92p as=29.92p pd=190.96u ps=190.96u
xtrim2 source g2 foot vss sg13_lv_nmos w=176u l=1u ng=44 ad=59.84p as=59.84p pd=381.92u ps=381.92u

* footer, 20 mV at 5 mA
* the tail alone leaks about 3 uA at 125 C with its gates at ground, and the stack cuts that to tens of nA
xfoot foot onbase vss vss sg13_lv_nmos w=200u l=0.13u ng=50 ad=68p as=68p pd=434u ps=434u

* enable and trim decode
xenb offbase en vdd vss sg13g2_inv_1
xenon onbase offbase vdd vss sg13g2_inv_1
xt0b off0 en tail0 vdd vss sg13g2_nand2_1
xt0on on0 off0 vdd vss sg13g2_inv_1
xt1b off1 en tail1 vdd vss sg13g2_nand2_1
xt1on on1 off1 vdd vss sg13g2_inv_1
xt2b off2 en tail2 vdd vss sg13g2_nand2_1
xt2on on2 off2 vdd vss sg13g2_inv_1

* gate switches, series pass from the diode and a pull-down for each tail section
* the pull-down holds a section off without touching the shared diode line
xsbase ibias onbase gbase vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbase gbase offbase vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs0 ibias on0 g0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp0 g0 off0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1 ibias on1 g1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 g1 off1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2 ibias on2 g2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 g2 off2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vco_core
