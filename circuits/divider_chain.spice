* Divider chain, moduli 8 to 31

* The cells take their program bits during the first eight input periods after
* fb rises, so m4..m0 is taken into a register on the rising edge of cell 3's
* modulus output, about two input periods before each rising edge of fb. m0..m4
* may change from the rising edge of fb until 2.8 ns after it, the least over the
* corners of the chain bench's modulus_window_ns (ratio 8 at 1.9 GHz). The window
* grows by one input period for each step of ratio. The new value sets the
* period that begins at the next rising edge of fb.
*
* While rst is high every cell holds the state that follows an edge of fb (state
* low, modulus output high) and the register follows m0..m4, so fb stays high.
* Cell 1 is released about 0.4 ns after rst falls. fb falls at the first input
* edge after that and rises again m input periods after it, so the release acts
* as an edge of fb. Cell 4 waits in the same state while m4 is low, so the chain
* steps between three and four cells in either direction.
*
* The modulus loop from cell 1 through cell 2 and back must close in one input
* period (526 ps at 1.9 GHz). The chain bench measures it at every corner.

.subckt divider_chain clk_p clk_n fb m0 m1 m2 m3 m4 ibias en rst vdd vss

* cells, first in CML
xcell1 clk_p clk_n p0 mod2 mod1 clock2 clock2_b ibias en rst_first vdd vss div23_cml_reset
xcell2 clock2 clock2_b p1 mod3 mod2 clock3 rst vdd vss div23
xcell3 clock3 clock3_b p2 mod4_ext mod3 clock4 rst vdd vss div23
xcell4 clock4 clock4_b p3 vdd mod4 clock5 rst_last vdd vss div23
xinvert3 clock3_b clock3 vdd vss sg13g2_inv_1
xinvert4 clock4_b clock4 vdd vss sg13g2_inv_1

* release cell 1 last
* Cell 1 is released after the others have recovered from their reset, because
* its first output edge comes as soon as 0.3 ns after its release, and a CMOS
* cell that misses that edge would leave the chain one period out of step.
xdelay rst_late rst vdd vss sg13g2_dlygate4sd1_1
xfirst rst_first rst_late vdd vss sg13g2_buf_4

* modulus register, clocked by cell 3's modulus output and loaded while rst is high
xregister mod3 m0 m1 m2 m3 m4 p0 p1 p2 p3 p4 p4_b rst vdd vss divider_chain_register

* range extension, p4 low makes cell 3 the last and holds cell 4
xlast mod4_ext mod4 p4_b vdd vss sg13g2_or2_1
xhold rst_last rst p4_b vdd vss sg13g2_or2_1

* drive the detector and the modulator
xout fb mod1 vdd vss sg13g2_buf_4

.ends divider_chain

* Modulus register
.subckt divider_chain_register clock m0 m1 m2 m3 m4 p0 p1 p2 p3 p4 p4_b rst vdd vss
xtake take clock vdd vss sg13g2_buf_4
xbit0 program0 take m0 rst vdd vss divider_chain_bit
xbit1 p1 take m1 rst vdd vss divider_chain_bit
xbit2 p2 take m2 rst vdd vss divider_chain_bit
xbit3 p3 take m3 rst vdd vss divider_chain_bit
xbit4 p4 take m4 rst vdd vss divider_chain_bit
xinvert p4_b p4 vdd vss sg13g2_inv_1

* drive the first cell's 32 um program gate
* At 1.9 GHz the new p0 has two input periods from the rising edge of clock to
* reach the first cell, and a bit flip-flop alone takes 0.5 ns to charge that gate.
xdrive p0 program0 vdd vss sg13g2_buf_4
.ends divider_chain_register

* One register bit, set or cleared from m while rst is high
.subckt divider_chain_bit p take m rst vdd vss
xset set_b m rst vdd vss sg13g2_nand2_1
xclear clear_b m rst vdd vss sg13g2_nand2b_1
xbit p p_b take m clear_b vss vss set_b vdd vss sg13g2_sdfbbp_1
.ends divider_chain_bit
