* Oscillator tank
.subckt tank tank_p tank_n vtune ibias en tail0 tail1 tail2 coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 vdd vss

* coil, centre tap at vdd, substrate at vss
xcoil tank_p tank_n vss vdd coil_pi

xcore tank_p tank_n ibias en tail0 tail1 tail2 vdd vss vco_core
xvaractor tank_p tank_n vtune vss varactor
xcoarse tank_p tank_n coarse0 coarse1 coarse2 coarse3 vdd vss coarse_bank
xmedium tank_p tank_n medium0 medium1 medium2 medium3 vdd vss medium_bank

* fixed capacitance, 0.72 pF across the tank
* it centres the range, because the core, varactor and banks alone put the middle code near 4.5 GHz
* two plates in opposite directions keep both tank nodes loaded alike
xfixed_p tank_p tank_n cap_cmim w=15.29u l=15.29u
xfixed_n tank_n tank_p cap_cmim w=15.29u l=15.29u

* wire load
cwire_p tank_p vss 30f
cwire_n tank_n vss 30f
.ends tank
