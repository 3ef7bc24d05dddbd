* Divider chain, moduli 8 to 31

* The cells take their program bits during the first eight input periods after
* fb rises, so m4..m0 is taken into a register on the rising edge of cell 2's
* modulus output, which comes one input period before each rising edge of fb.
* m0..m4 may change from the rising edge of fb until 3.5 ns after it (ratio 8
* at 1.6 GHz, with margin for the register's setup at the slow corner, or 6 ns
* at ratio 12). The new value sets the period that begins at the next rising
* edge of fb.
*
* Cell 4 is held in reset while m4 is low, so that it starts from a known state
* when the chain goes from three cells to four. A step from 8..15 straight to
* 24..31 still loses 8 input periods, which the modulator's 12 to 20 never asks.
*
* The modulus loop from cell 1 through cell 2 and back must close in one input
* period (625 ps at 1.6 GHz). The chain bench measures it at every corner.

.subckt divider_chain clk_p clk_n fb m0 m1 m2 m3 m4 ibias en rst vdd vss

* cells, first in CML
xcell1 clk_p clk_n p0 mod2 mod1 clock2 ibias en vdd vss div23_cml
xcell2 clock2 p1 mod3 mod2 clock3 rst vdd vss div23
xcell3 clock3 p2 mod4_ext mod3 clock4 rst vdd vss div23
xcell4 clock4 p3 vdd mod4 clock5 rst_last vdd vss div23

* modulus register, clocked one input period before fb
xreset reset_b rst vdd vss sg13g2_inv_1
xtake take mod2 vdd vss sg13g2_buf_2
xbit0 p0 p0_b take m0 reset_b vdd vss sg13g2_dfrbp_1
xbit1 p1 p1_b take m1 reset_b vdd vss sg13g2_dfrbp_1
xbit2 p2 p2_b take m2 reset_b vdd vss sg13g2_dfrbp_1
xbit3 p3 p3_b take m3 reset_b vdd vss sg13g2_dfrbp_1
xbit4 p4 p4_b take m4 reset_b vdd vss sg13g2_dfrbp_1

* range extension, p4 low makes cell 3 the last and holds cell 4
xlast mod4_ext mod4 p4_b vdd vss sg13g2_or2_1
xhold rst_last rst p4_b vdd vss sg13g2_or2_1

* drive the detector and the modulator
xout fb mod1 vdd vss sg13g2_buf_4

.ends divider_chain
