* CMOS 2/3 divider cell

.subckt div23 clk p modin modout out rst vdd vss

* reset
xreset reset_b rst vdd vss sg13g2_inv_1

* state flip-flop, s takes not (s or (mod and p))
xnext state_d modout p out vdd vss sg13g2_a21oi_1
xstate out out_b clk state_d reset_b vdd vss sg13g2_dfrbp_1

* modulus flip-flop, mod takes modin and s
xgate mod_d modin out vdd vss sg13g2_and2_1
xmod modout modout_b clk mod_d reset_b vdd vss sg13g2_dfrbp_1

.ends div23
