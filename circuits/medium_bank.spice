* Medium capacitor bank
.subckt medium_unit tank_p tank_n on off vdd vss

* plates in series across the tank
* 4.1u square plates: about 10 MHz a unit at 3.125 GHz
xcp tank_p plate_p cap_cmim w=4.1u l=4.1u
xcn tank_n plate_n cap_cmim w=4.1u l=4.1u

* series switch between the bottom plates
* 6u: switch Q of about 38 with the unit on, 25 at the slow corner
* junctions as drawn: plate_p on the shared middle diffusion, plate_n on both outer ones
xseries plate_p on plate_n vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* shunt devices, gate at vdd and source on the off line
* when the unit is on they ground both plates, when it is off they pull the plates
* up to about vdd - Vt, which turns the series switch hard off and reverse-biases its junctions
xshunt_p plate_p vdd off vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xshunt_n plate_n vdd off vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends medium_unit

.subckt medium_bank tank_p tank_n code0 code1 code2 code3 vdd vss

* low-bit thresholds, atK is high when code[2:0] >= K
xat1 at1 code0 code1 code2 vdd vss sg13g2_or3_1
xat2 at2 code1 code2 vdd vss sg13g2_or2_1
xat3 at3 code0 code1 code2 vdd vss sg13g2_a21o_1
xlow at5low code0 code1 vdd vss sg13g2_or2_1
xat5 at5 at5low code2 vdd vss sg13g2_and2_1
xat6 at6 code1 code2 vdd vss sg13g2_and2_1
xat7 at7 code0 code1 code2 vdd vss sg13g2_and3_1

* thermometer lines, unit k is on when the code is k or more
xoff1 off1 code3 at1 vdd vss sg13g2_nor2_1
xon1 on1 off1 vdd vss sg13g2_inv_1
xoff2 off2 code3 at2 vdd vss sg13g2_nor2_1
xon2 on2 off2 vdd vss sg13g2_inv_1
xoff3 off3 code3 at3 vdd vss sg13g2_nor2_1
xon3 on3 off3 vdd vss sg13g2_inv_1
xoff4 off4 code3 code2 vdd vss sg13g2_nor2_1
xon4 on4 off4 vdd vss sg13g2_inv_1
xoff5 off5 code3 at5 vdd vss sg13g2_nor2_1
xon5 on5 off5 vdd vss sg13g2_inv_1
xoff6 off6 code3 at6 vdd vss sg13g2_nor2_1
xon6 on6 off6 vdd vss sg13g2_inv_1
xoff7 off7 code3 at7 vdd vss sg13g2_nor2_1
xon7 on7 off7 vdd vss sg13g2_inv_1
xoff8 off8 code3 vdd vss sg13g2_inv_1
xon8 on8 off8 vdd vss sg13g2_inv_1
xoff9 off9 code3 at1 vdd vss sg13g2_nand2_1
xon9 on9 off9 vdd vss sg13g2_inv_1
xoff10 off10 code3 at2 vdd vss sg13g2_nand2_1
xon10 on10 off10 vdd vss sg13g2_inv_1
xoff11 off11 code3 at3 vdd vss sg13g2_nand2_1
xon11 on11 off11 vdd vss sg13g2_inv_1
xoff12 off12 code3 code2 vdd vss sg13g2_nand2_1
xon12 on12 off12 vdd vss sg13g2_inv_1
xoff13 off13 code3 at5 vdd vss sg13g2_nand2_1
xon13 on13 off13 vdd vss sg13g2_inv_1
xoff14 off14 code3 at6 vdd vss sg13g2_nand2_1
xon14 on14 off14 vdd vss sg13g2_inv_1

* 14 units, codes 14 and 15 both turn every unit on
xunit1 tank_p tank_n on1 off1 vdd vss medium_unit
xunit2 tank_p tank_n on2 off2 vdd vss medium_unit
xunit3 tank_p tank_n on3 off3 vdd vss medium_unit
xunit4 tank_p tank_n on4 off4 vdd vss medium_unit
xunit5 tank_p tank_n on5 off5 vdd vss medium_unit
xunit6 tank_p tank_n on6 off6 vdd vss medium_unit
xunit7 tank_p tank_n on7 off7 vdd vss medium_unit
xunit8 tank_p tank_n on8 off8 vdd vss medium_unit
xunit9 tank_p tank_n on9 off9 vdd vss medium_unit
xunit10 tank_p tank_n on10 off10 vdd vss medium_unit
xunit11 tank_p tank_n on11 off11 vdd vss medium_unit
xunit12 tank_p tank_n on12 off12 vdd vss medium_unit
xunit13 tank_p tank_n on13 off13 vdd vss medium_unit
xunit14 tank_p tank_n on14 off14 vdd vss medium_unit
.ends medium_bank
