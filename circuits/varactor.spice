* MOS varactor, staggered slices
.subckt varactor tank_p tank_n vtune vss

* Each slice has its gate on the tank side and its channel on vtune, so a higher vtune
* lowers its capacitance. A slice's C-V step lies about a threshold below its gate bias,
* so three gate biases spread the steps over the control window and flatten the gain.

* top slice, gate at the tank's common mode (vdd)
* 3 fingers of 1u x 0.85u, for the upper part of the window
xtop_p vtune tank_p vtune vss sg13_lv_nmos w=3u l=0.85u ng=3 rfmode=1 ad=1.02p as=1.02p pd=8.04u ps=8.04u
xtop_n vtune tank_n vtune vss sg13_lv_nmos w=3u l=0.85u ng=3 rfmode=1 ad=1.02p as=1.02p pd=8.04u ps=8.04u

* gate bias divider from the tank's common mode
* taps at 11/13 and 8/13 of vdd put the two coupled slices' steps about 0.18 and 0.46 V below the top slice's
xsense_p tank_p common vss rppd w=0.5u l=76.92u b=0  $ 40 kohm a side, far above the tank's 0.3 kohm
xsense_n tank_n common vss rppd w=0.5u l=76.92u b=0
xupper common bias_high vss rppd w=0.5u l=38.46u b=0  $ 20 kohm
xmiddle bias_high bias_low vss rppd w=0.5u l=115.38u b=0  $ 60 kohm
xlower bias_low vss vss rppd w=0.5u l=307.7u b=0  $ 160 kohm, 4.6 uA in the string

* middle slice, gate at 11/13 of vdd
xcouple_high_p tank_p gate_high_p cap_cmim w=14.14u l=14.14u  $ 0.3 pF, about 20 times the finger, so the gate keeps most of the swing
xcouple_high_n tank_n gate_high_n cap_cmim w=14.14u l=14.14u
xbias_high_p gate_high_p bias_high vss rppd w=0.5u l=76.92u b=0  $ 40 kohm, ten times the gate's reactance
xbias_high_n gate_high_n bias_high vss rppd w=0.5u l=76.92u b=0
xhigh_p vtune gate_high_p vtune vss sg13_lv_nmos w=1u l=0.85u ng=1 rfmode=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1 finger fills the middle of the window
xhigh_n vtune gate_high_n vtune vss sg13_lv_nmos w=1u l=0.85u ng=1 rfmode=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bottom slice, gate at 8/13 of vdd
xcouple_low_p tank_p gate_low_p cap_cmim w=20u l=20u  $ 0.6 pF, the same ratio to its fingers as the middle slice
xcouple_low_n tank_n gate_low_n cap_cmim w=20u l=20u
xbias_low_p gate_low_p bias_low vss rppd w=0.5u l=76.92u b=0  $ 40 kohm
xbias_low_n gate_low_n bias_low vss rppd w=0.5u l=76.92u b=0
xlow_p vtune gate_low_p vtune vss sg13_lv_nmos w=2u l=0.85u ng=2 rfmode=1 ad=0.68p as=0.68p pd=5.36u ps=5.36u  $ 2 fingers hold the gain up at the bottom of the window
xlow_n vtune gate_low_n vtune vss sg13_lv_nmos w=2u l=0.85u ng=2 rfmode=1 ad=0.68p as=0.68p pd=5.36u ps=5.36u
.ends varactor
