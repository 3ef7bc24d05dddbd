* MOS varactor pair
.subckt varactor tank_p tank_n vtune vss

* gate on the tank, channel on vtune, so a higher vtune lowers the capacitance
* 5 fingers of 1u x 1u a side: 45 to 48 MHz/V at vmid over the corners
xvp vtune tank_p vtune vss sg13_lv_nmos w=5u l=1u ng=5 rfmode=1 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xvn vtune tank_n vtune vss sg13_lv_nmos w=5u l=1u ng=5 rfmode=1 ad=1.7p as=1.7p pd=13.4u ps=13.4u
.ends varactor
