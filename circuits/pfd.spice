* Tristate phase detector
.subckt pfd ref fb rst up upb dn dnb vdd vss

* edge flip-flops
xffup qup qupb ref vdd resetb vdd vss sg13g2_dfrbp_1
xffdn qdn qdnb fb vdd resetb vdd vss sg13g2_dfrbp_1

* reset path, stretched by two delay cells to about 0.65 ns so that both pump currents reach full value
xboth both qup qdn vdd vss sg13g2_and2_1
xdelay1 bothmid both vdd vss sg13g2_dlygate4sd1_1
xdelay2 bothlate bothmid vdd vss sg13g2_dlygate4sd1_1
xreset resetb bothlate rst vdd vss sg13g2_nor2_1

* switch drivers
xupdrive up qupb vdd vss sg13g2_inv_2
xupbdrive upb qup vdd vss sg13g2_inv_2
xdndrive dn qdnb vdd vss sg13g2_inv_2
xdnbdrive dnb qdn vdd vss sg13g2_inv_2
.ends pfd
